* ---------------------------------------------------------------------------
* power.sp : idle supply power of the enabled chain
* ---------------------------------------------------------------------------
* The bench's 5 uA bias source hangs on VDD, so its share is counted too.
* RST is pulsed first: the held peak has no DC value, and the operating
* point left PEAK, and with it the peak detector's current, anywhere.

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4
vrst  rstd  0    pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0)
xss   k     as   sipm
xfs   as    rstd qout peak hit vdd frontend range=0


.meas tran supply_current avg i(vsup) from=1u to=2u
.meas tran quiescent_mw param='-supply_current*vdd*1e3'

.tran 1n 2u

.control
set num_threads=1
.endc

.end
