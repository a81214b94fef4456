* ---------------------------------------------------------------------------
* okelo_pulse.spice : top level of the SiPM front end
* ---------------------------------------------------------------------------

.subckt okelo_pulse ANODE IBIAS VTH RANGE EN RST QOUT PEAK HIT VDD VSS

* bias and control
xbias IBIAS ENI ENB VBN VBP VBH VAN VSUM VCL VDD VSS bias_gen
xctl  RANGE EN RST ABOVE RNG RNGB ENI ENB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VBH VDD VSS control

* fast path
xin   ANODE ANODE SUM FAST VAN VBN VBP VBH RNG RNGB ENI ENB VDD VSS input_mirror
xfs   FAST F VBN VDD VSS fast_shaper
xcmp  F VTH HIT VBP ENI VDD VSS hit_comparator

* charge path
xint  SUM SUM QOUT QOUT VSUM VCL VBN VBP VBH RNG RNGB RSTI RSTIB RSTC RSTM RSTMB FRZ FRZB VDD VSS charge_integrator
xpk   QOUT PEAK PEAK VBN VBP RSTI RSTIB VDD VSS peak_hold
xfz   QOUT VSUM ABOVE VBP VDD VSS freeze_comparator

.ends okelo_pulse
