* =============================================================================
* bias_dep_set.spice : bias-dependent SET current model, ported to ngspice
* =============================================================================
* Characterization of Single Event Transient Effects in Standard Combinational
* Cells, section 3 (bias-dependent current model), after J. S. Kauppila et al.
* Defaults and equations are as published. The HSPICE G elements with CUR=
* are written as ngspice B sources with the same expressions.
.subckt Bias_Dep_SET n p see_tau1=0.5e-12 see_tau2=70e-12
+ see_start_time=1e-6 see_duration=1.5e-12 see_let=40 see_col_len=1.5e-6
+ see_recomb=1E11
.param F=0.05 CS=1e-9
.param IMAX='(see_let*1.035E-2*see_col_len*1E6*1E-12)/((see_duration +
+ see_tau2 - see_tau1)-(see_tau2-see_tau1)*exp(-1*(see_duration/see_tau1)))'
.param DELAY='see_start_time+see_duration'
CHOLD VC 0 'CS'
IEXPSEE 0 VC EXP (0 'IMAX' 'see_start_time' 'see_tau1' 'DELAY' 'see_tau2')
BRECOMB VC 0 I='V(VC)*CS*see_recomb'
BSEE VC 0 I='V(VC)*(CS/see_tau1)*(1.0/(1.0+exp((V(p)-V(n)+3*F)/F)))'
BSEEP n p I='V(VC)*(CS/see_tau1)*(1.0/(1.0+exp((V(p)-V(n)+3*F)/F)))'
.ends Bias_Dep_SET
