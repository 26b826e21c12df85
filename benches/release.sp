rail_clamp release: 2 kV HBM onto VDD powered at vdd through 50 Ohm, clamp current 10 us later
* =============================================================================
* release.sp : clamp current 10 us after a zap on a powered rail
* =============================================================================

* Gear integration: at long time steps the trapezoidal rule rings on MESD's
* charges for tens of microseconds and reads clamp currents that are not there
.option method=gear

.include benches/lib/hbm_source.sp

.param vzap  = 2k
.param trise = 2.5n

* supply and zap meet at VDD, ammeter on the clamp alone
Vsupply     supply   0      dc {vdd}
Rsupply     supply   vdd    50
Xzap        vdd      0      hbm_source vzap={vzap} trise={trise}
Vclamp      vdd      vdd_dut dc 0
Xdut        vdd_dut 0       rail_clamp

.control
set num_threads=1
tran 1n 12u 0 5n

* The source's 100 pF holds 2 kV x exp(-67) by then, so the ammeter reads the clamp
meas tran i_after_a find i(vclamp) at=10u
let i_after_ua = abs(i_after_a) * 1e6
let v_low_v    = vecmin(v(vdd))
let v_peak_v   = vecmax(v(vdd))
print i_after_ua
print v_low_v
print v_peak_v
.endc
.end
