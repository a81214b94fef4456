* ---------------------------------------------------------------------------
* sipm.spice : four-microcell SiPM bench model
* ---------------------------------------------------------------------------
* Switch model of one microcell after Zappa et al., "SPICE Modeling of Single
* Photon Avalanche Diodes", as used in Section II-A of "A Silicon
* Photomultiplier Based Detection System with Integrated Feature Extraction".

* one microcell
* A cell fires at ta, tb and tc, which must rise; a time past the end of the
* run means no photon. mult stands for that many real microcells firing
* together. The latch holds the avalanche while its current is above 20 uA a
* cell, so it quenches once the junction is down to breakdown and only Vov/Rq
* is left.
.subckt sipm_cell K A params: ta=1 tb=2 tc=3 mult=1 vbd=20
cd    K    n    {100f*mult}
vbr   K    b1   {vbd}
rd    b1   b2   {1k/mult}
vsens b2   b3   0
strig b3   n    trig 0 sipm_trigger
wlat  b3   n    vsens sipm_latch
vtrig trig 0    pwl(0 0 {ta} 0 {ta+10p} 1 {ta+310p} 1 {ta+320p} 0
+                   {tb} 0 {tb+10p} 1 {tb+310p} 1 {tb+320p} 0
+                   {tc} 0 {tc+10p} 1 {tc+310p} 1 {tc+320p} 0)
rq    n    A    {200k/mult}
cq    n    A    {10f*mult}
.model sipm_trigger sw  vt=0.5 vh=0.1 ron=1 roff=1e12
.model sipm_latch   csw it={60u*mult} ih={40u*mult} ron=1 roff=1e12
.ends sipm_cell

* four microcells on one anode
* K is the cathode, biased at breakdown plus overvoltage above the anode.
* Each arrival moves by a gaussian draw of rms jitter, from the run's seed.
* The draw is made on the instance line, because a random function in a
* subcircuit .param is drawn again at every use, which scattered the four
* points of one trigger pulse and left the PWL running backwards in time.
.subckt sipm K A params: t1=1 t2=1 t3=1 t4=1 t1b=2 t2b=2 t3b=2 t4b=2
+                        t1c=3 t2c=3 t3c=3 t4c=3 mult=1 vbd=20 jitter=0
x1    K A sipm_cell ta={t1+agauss(0, jitter, 1)}  tb={t1b+agauss(0, jitter, 1)} tc={t1c+agauss(0, jitter, 1)} mult={mult} vbd={vbd}
x2    K A sipm_cell ta={t2+agauss(0, jitter, 1)}  tb={t2b+agauss(0, jitter, 1)} tc={t2c+agauss(0, jitter, 1)} mult={mult} vbd={vbd}
x3    K A sipm_cell ta={t3+agauss(0, jitter, 1)}  tb={t3b+agauss(0, jitter, 1)} tc={t3c+agauss(0, jitter, 1)} mult={mult} vbd={vbd}
x4    K A sipm_cell ta={t4+agauss(0, jitter, 1)}  tb={t4b+agauss(0, jitter, 1)} tc={t4c+agauss(0, jitter, 1)} mult={mult} vbd={vbd}
cgrid K A 4p
.ends sipm
