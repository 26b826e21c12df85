* =============================================================================
* hbm_source.sp : HBM source, 100 pF through a ramped 1.5 kOhm
* =============================================================================

* Give both paths from the project's root and run plain decks from there:
*   .include benches/lib/hbm_source.sp
*   source benches/lib/hbm_short_figures.sp      (in .control, after tran)
* signoff copies the included text into its run deck, and ngspice finds the
* script on the sourcepath that signoff sets to the project's root. A path
* relative to the deck fails there for the script. $ROOT/benches/... works
* under signoff too, but a plain run then needs ROOT in the environment.

* -----------------------------------------------------------------------------
* Source
* -----------------------------------------------------------------------------

* The plate is charged by .ic, which holds it at vzap during the transient's
* operating point while every other node solves its own. A capacitor's ic= is
* read only with uic, which would start the whole circuit at 0 V. Without uic
* it is ignored and the zap is lost.
* A run with uic starts the plate at vzap and every other node at 0 V.
* Rhold gives the plate a DC path for op and dc analyses, and drains 3 ppb of
* its charge in 300 ns. The ramp is a PWL source so that its corners are
* time-step breakpoints.
.subckt hbm_source out ref vzap=2k trise=2.5n
Chbm   cap   ref  100p
Rhold  cap   ref  1T
Vramp  ramp  0    pwl(0 0 {trise} 1)
Bzap   cap   out  i = v(ramp) / 1.5k * (v(cap) - v(out))
.ic v(cap) = {vzap}
.ends hbm_source

* -----------------------------------------------------------------------------
* Short-circuit copy
* -----------------------------------------------------------------------------

* isc carries the short-circuit current in the zap's direction, 1 V per A.
* Instantiate it as Xhbm_short hbm_isc hbm_short vzap={vzap} trise={trise},
* and after each tran run: source benches/lib/hbm_short_figures.sp
.subckt hbm_short isc vzap=2k trise=2.5n
Xsource  short  0  hbm_source vzap={vzap} trise={trise}
Vshort   short  0  dc 0
Bsense   isc    0  v = sgn({vzap}) * i(Vshort)
.ends hbm_short
