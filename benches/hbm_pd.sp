io_guard HBM PD mode: 2 kV into PAD, VDD grounded, VSS on 1 TOhm, unpowered
* =============================================================================
* hbm_pd.sp : 2 kV HBM into PAD, VDD grounded
* =============================================================================

.include benches/lib/hbm_source.sp

.param vzap  = 2k
.param trise = 2.5n

* zap into PAD, ammeter on the pad alone
Xzap        zap      0      hbm_source vzap={vzap} trise={trise}
Vpad        zap      pad    dc 0
Vvdd        vdd      0      dc 0
Rvss        vss      0      1T
Crail       vdd      vss    10p

Xdut        pad vdd vss     io_guard
Xhbm_short  hbm_isc         hbm_short vzap={vzap} trise={trise}

* The pad peaks 2.5 to 2.7 ns into the zap. A trigger that lets go while the
* source's 100 pF still holds charge leaves the pad to climb again, so the
* window runs past the RC-timed triggers' hold of about 2 us (rc_inverter reads
* 10.8 to 11.5 V over 3 us).
* An unpowered part sits at 0 V before the zap, so the run starts there (uic)
* with only the source's plate charged. An operating point can settle the
* floating pad and rail near the kit's 10 V substrate breakdown instead, and
* the clamp's detector then sees no edge.
* From 0 V the floating VSS alone stops ngspice near 0.7 ns at ff_hot in the
* quarter-width planted copy (timestep too small). Crail stands for the rail's
* own capacitance and carries none of the pad's current, which flows from PAD
* through D_P1 and D_N1 to VDD.

* The step is limited to 2 ns. Under the default limit, the 20 ps print step,
* the quarter-width planted copy stalls in PS mode 69 to 77 ns into the zap (at
* ff_hot with rc_hold, and at ss_hot, ss_cold and ff_hot with the gate at the
* drain), with gear too. Its isolbox junction from the p-well to VDD then sits
* at fc times php, where ngspice 45's diode charge jumps by about 1 fC.
* The pad peaks at the source's breakpoint and reads within 3 mV of a 0.5 ns
* limit with reltol 1e-4, in a third of the time. The rail's peak near 0.5 ns,
* printed for the record, reads up to about 40 mV low; the rail row is held by
* rail_clamp's own bench.

.control
set num_threads=1
tran 20p 3u 0 2n uic

* peaks against the grounded rail
let v_pad_peak_v  = vecmax(abs(v(pad) - v(vdd)))
let v_rail_peak_v = vecmax(abs(v(vdd) - v(vss)))
let i_pad_peak_a  = vecmax(abs(i(vpad)))
print v_pad_peak_v
print v_rail_peak_v
print i_pad_peak_a

source benches/lib/hbm_short_figures.sp
.endc
.end
