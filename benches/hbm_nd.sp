io_guard HBM ND mode: -2 kV into PAD, VDD grounded, VSS on 1 TOhm, unpowered
* =============================================================================
* hbm_nd.sp : -2 kV HBM into PAD, VDD grounded
* =============================================================================

.include benches/lib/hbm_source.sp

.param vzap  = -2k
.param trise = 2.5n

* zap into PAD, ammeter on the pad alone
Xzap        zap      0      hbm_source vzap={vzap} trise={trise}
Vpad        zap      pad    dc 0
Vvdd        vdd      0      dc 0
Rvss        vss      0      1T

Xdut        pad vdd vss     io_guard
Xhbm_short  hbm_isc         hbm_short vzap={vzap} trise={trise}

* The pad peaks 2.5 to 2.7 ns into the zap, and the window ends at 50 ns. That
* holds for a clamp whose gate stays at the rail through the zap: the gate at
* the drain, and rc_hold, which held at every corner in 3 us runs. A trigger
* that lets go sooner needs the 3 us window (rc_inverter reads 10.8 to 11.5 V
* there). Past about 60 ns the quarter-width planted copy stalls in the kit's
* breakdown cards at three corners for over 30 minutes.
* An unpowered part sits at 0 V before the zap, so the run starts there (uic)
* with only the source's plate charged. An operating point can settle the
* floating pad and rail near the kit's 10 V substrate breakdown instead, and
* the clamp's detector then sees no edge.
.control
set num_threads=1
tran 20p 50n uic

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
