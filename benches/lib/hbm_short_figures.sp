*ng_script
* =============================================================================
* hbm_short_figures.sp : short-circuit peak and 10-90 % rise
* =============================================================================

* Only rising crossings of the current in the zap's direction are taken, so a
* decaying edge gives no figure and a zap of the wrong sign peaks at zero.
* The deck must save the node hbm_isc.

* peak and its levels
meas tran hbm_short_peak max v(hbm_isc)
let hbm_short_i10 = 0.1 * hbm_short_peak
let hbm_short_i90 = 0.9 * hbm_short_peak

* rising crossings
meas tran hbm_short_t10 when v(hbm_isc)=hbm_short_i10 rise=1
meas tran hbm_short_t90 when v(hbm_isc)=hbm_short_i90 rise=1

* figures
let i_short_a = hbm_short_peak
let t_rise_ns = (hbm_short_t90 - hbm_short_t10) * 1e9
print i_short_a
print t_rise_ns
