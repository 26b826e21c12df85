rail_clamp HBM, 200 ps rise: 2 kV into VDD with VSS grounded, unpowered
* =============================================================================
* hbm_rail_fast.sp : 2 kV HBM with a 200 ps rise into VDD
* =============================================================================

.include benches/lib/hbm_source.sp

* Gear integration with a tight truncation tolerance: the default settings stop
* near 18 ps on the 200 ps edge on some triggers (timestep too small at the zap)
.option method=gear trtol=1

.param vzap  = 2k
.param trise = 0.25n

* zap into VDD, ammeter on the clamp alone
Xzap        zap      0      hbm_source vzap={vzap} trise={trise}
Vvdd        zap      vdd    dc 0
Xdut        vdd 0           rail_clamp

Xhbm_short  hbm_isc         hbm_short vzap={vzap} trise={trise}

.control
set num_threads=1

* A trigger that lets go while the source's 100 pF still holds charge leaves the
* rail to climb toward it. The window runs past the RC-timed triggers' hold of
* about 2 us, so such a late peak is seen.
* The step is limited to 2 ns. The peaks fall on the source's fast edge, where
* the step is short anyway, and read as with a 0.5 ns limit in a third of the time.
tran 1p 3u 0 2n

* peak of VDD-VSS
let v_peak_v    = vecmax(v(vdd))
let i_peak_a    = vecmax(abs(i(vvdd)))
print v_peak_v
print i_peak_a

source benches/lib/hbm_short_figures.sp
.endc
.end
