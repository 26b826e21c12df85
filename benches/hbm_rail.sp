rail_clamp HBM: 2 kV into VDD with VSS grounded, and into VSS with VDD grounded, unpowered
* =============================================================================
* hbm_rail.sp : 2 kV HBM across the rail clamp, both polarities
* =============================================================================

.include benches/lib/hbm_source.sp

* Gear integration: the trapezoidal rule stops early in the tail of some triggers.
* A trigger that lets the rail reach about 10 V can still stop ngspice there, in
* the kit's substrate-diode breakdown card (dsub_4kv, ibv = 0).
.option method=gear

.param vzap  = 2k
.param trise = 2.5n

* zap into VDD, ammeter on the clamp alone
Xzap        zap      0      hbm_source vzap={vzap} trise={trise}
Vvdd        zap      vdd    dc 0
Xdut        vdd 0           rail_clamp

* zap into VSS of a second copy, its VDD grounded
Xzap_rev    zap_rev  0      hbm_source vzap={vzap} trise={trise}
Vvss        zap_rev  vss_rev dc 0
Xdut_rev    0 vss_rev       rail_clamp

Xhbm_short  hbm_isc         hbm_short vzap={vzap} trise={trise}

.control
set num_threads=1

* A trigger that lets go while the source's 100 pF still holds charge leaves the
* rail to climb toward it. The window runs past the RC-timed triggers' hold of
* about 2 us, so such a late peak is seen.
* The step is limited to 2 ns. The peaks fall on the source's fast edge, where
* the step is short anyway, and read as with a 0.5 ns limit in a third of the time.
tran 20p 3u 0 2n

* peaks of VDD-VSS and of VSS-VDD
let v_peak_v    = vecmax(v(vdd))
let v_reverse_v = vecmax(abs(v(vss_rev)))
let i_peak_a    = vecmax(abs(i(vvdd)))
print v_peak_v
print v_reverse_v
print i_peak_a

source benches/lib/hbm_short_figures.sp
.endc
.end
