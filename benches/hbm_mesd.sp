MESD gallery cell: 2 kV HBM into D, gate tied to D, S and B grounded, unpowered
* =============================================================================
* hbm_mesd.sp : 2 kV HBM into the clamp-sized nMOS
* =============================================================================

.include benches/lib/hbm_source.sp

.param vzap  = 2k
.param trise = 2.5n

* zap into D, gate at the zapped rail, ammeter on the drain alone
Xzap        d        0      hbm_source vzap={vzap} trise={trise}
Vdrain      d        d_dut  dc 0
Xdut        d_dut d 0 0     hvn_f40w50
Xhbm_short  hbm_isc         hbm_short vzap={vzap} trise={trise}

* a second copy for the DC point at the transient's peak current
Idc         0        d_dc   dc 0
Xdc         d_dc d_dc 0 0   hvn_f40w50

.control
tran 20p 100n

* peaks, and the drain voltage at the current's peak
let v_peak_v = vecmax(v(d))
let i_peak_a = vecmax(i(vdrain))
let at_ipeak = i(vdrain) ge i_peak_a
let t_ipeak  = vecmax(time * at_ipeak)
meas tran v_at_ipeak_v find v(d) at=t_ipeak
print v_peak_v
print i_peak_a
print v_at_ipeak_v

source benches/lib/hbm_short_figures.sp

* DC drain voltage at the same current, on the same netlist
alter idc dc = $&i_peak_a
op
let v_dc_v = v(d_dc)
let v_ipeak_err_pct = 100 * (tran1.v_at_ipeak_v - v_dc_v) / v_dc_v
print v_dc_v
print v_ipeak_err_pct
.endc
.end
