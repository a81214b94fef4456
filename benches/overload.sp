* ---------------------------------------------------------------------------
* overload.sp : three times full scale, reset, then one cell
* ---------------------------------------------------------------------------

.include sipm.spice
.include frontend.spice
.include ../cells/okelo_pulse.spice

vsup  vdd   0    {vdd}
vcath k     0    23.4

* overload at 200 ns, 50 ns reset 100 ns later, one cell 500 ns after release
vrst  rstd  0    pwl(0 0 5n 0 6n {vdd} 55n {vdd} 56n 0 300n 0 301n {vdd} 351n {vdd} 352n 0
+                    1352n 0 1353n {vdd} 1403n {vdd} 1404n 0)

* sensitive range, twelve cells and then one
xos   k     as   sipm t1=200n t2=204n t3=208n t4=212n mult=3
xls   k     as   sipm t1=852n t2=5u t3=5u t4=5u
vams  as    ans  0
xfs   ans   rstd qouts peaks hits vdd frontend range=0

* bright range, sixteen times as many
xob   k     ab   sipm t1=200n t2=204n t3=208n t4=212n mult=48
xlb   k     ab   sipm t1=852n t2=5u t3=5u t4=5u mult=16
vamb  ab    anb  0
xfb   anb   rstd qoutb peakb hitb vdd frontend range=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 1500n 0 4n
wrdata overload_sensitive.txt i(vams) v(qouts) v(peaks) v(hits) v(rstd)
wrdata overload_bright.txt    i(vamb) v(qoutb) v(peakb) v(hitb) v(rstd)
.endc

.end
