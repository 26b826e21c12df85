HBM source into a short: peak and rise of the short-circuit copy
* =============================================================================
* hbm_short.sp : HBM source into a short
* =============================================================================

.include benches/lib/hbm_source.sp

.param vzap  = 2k
.param trise = 2.5n

Xhbm_short hbm_isc hbm_short vzap={vzap} trise={trise}

.control
set num_threads=1
tran 10p 300n
source benches/lib/hbm_short_figures.sp
.endc
.end
