io_guard probe: PS with VDD on a supply at vdd through RSUP, 2 kV into PAD, VSS grounded
* =============================================================================
* io_powered_ps.sp : the PS zap on a powered rail
* =============================================================================

.include benches/lib/hbm_source.sp

.option method=gear
Xzap        zap      0      hbm_source vzap=2k trise=2.5n
Vpad        zap      pad    dc 0
Vvss        vss      0      dc 0
Vsupply     supply   0      dc {vdd}
Rsupply     supply   vdd    RSUP
Xdut        pad vdd vss     io_guard

.control
set num_threads=1
tran 20p 300n 0 0.5n
meas tran v_pad_peak_v max v(pad)
meas tran v_rail_peak_v max v(vdd)
print v_pad_peak_v
print v_rail_peak_v
.endc
.end
