* ---------------------------------------------------------------------------
* frontend.spice : front end with its bench sources and loads
* ---------------------------------------------------------------------------
* IBIAS, VTH and the static pins come through real source impedances, and the
* outputs carry the loads of the next stage. RSTD, END and RNGD drive RST, EN
* and RANGE through 1 kOhm.

.subckt frontend_switched ANODE RSTD END RNGD QOUT PEAK HIT VDD params: vth=0.04
ibias  VDD   ibias 5u
rbias  ibias 0     10meg
cbias  ibias 0     1p
vthr   vthd  0     {vth}
rthr   vthd  vth   10k
cthr   vth   0     1p
rrange RNGD  rng   1k
ren    END   en    1k
rrst   RSTD  rst   1k
xdut   ANODE ibias vth rng en rst QOUT PEAK HIT VDD 0 okelo_pulse
cqout  QOUT  0     0.5p
* The rest's two slow nodes, QOUT and the holder's hold node, as the solver's
* first guess (near their values at tt); without it one mismatch sample's
* deck ended in the frozen state of design note 57, QOUT at VDD and the
* holder off.
.nodeset v(QOUT)=0.45 v(xdut.xint.hold)=0.5
cpeak  PEAK  0     0.2p
chit   HIT   0     20f
.ends frontend_switched

* enabled throughout
.subckt frontend ANODE RSTD QOUT PEAK HIT VDD params: range=0 vth=0.04
ven    end   0     {vdd}
vrange rngd  0     {range*vdd}
xfe    ANODE RSTD  end rngd QOUT PEAK HIT VDD frontend_switched vth={vth}
.ends frontend
