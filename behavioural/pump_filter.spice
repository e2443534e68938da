* Behavioural pumps and split sampled filter

.subckt pump_filter UP DN M0 M1 M2 M3 EN GEAR PRE SHARE IREF_M IREF_X VMID VCTRL VDD VSS
.func pf_on(x) {0.5*(1+tanh((x-vdd/2)/0.05))}
.func pf_room(x) {0.5*(1+tanh((x-0.1)/0.02))}
.param gon=2m

* reference current loads
vsense_m IREF_M iref_m_s 0
rload_m iref_m_s iref_m_d 10k
vload_m iref_m_d VSS 0.45
vsense_x IREF_X iref_x_s 0
rload_x iref_x_s iref_x_d 10k
vload_x iref_x_d VSS 0.45

* switch driver
* GEAR and PRE are taken at the rising edge of SHARE, when no pump is active. PRE also sets at once.
ain [SHARE GEAR PRE] [share_d gear_d pre_d] pf_in
.model pf_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
agear gear_d share_d NULL NULL gear_q NULL pf_ff
apre pre_d share_d pre_d NULL pre_q NULL pf_ff
.model pf_ff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
actl [gear_q pre_q] [fast pre_on] pf_ctl
.model pf_ctl dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

* main pump on Cp_a, Icp = M x IREF_M
bmain VSS VCTRL I=(pf_on(v(M0)) + 2*pf_on(v(M1)) + 4*pf_on(v(M2)) + 8*pf_on(v(M3)))*i(vsense_m)*pf_on(v(EN))
+ *(pf_on(v(UP))*pf_room(v(VDD)-v(VCTRL)) - pf_on(v(DN))*pf_room(v(VCTRL)))

* aux pump on Cp_b, fast gear only
baux VSS cp_b I=(pf_on(v(M0)) + 2*pf_on(v(M1)) + 4*pf_on(v(M2)) + 8*pf_on(v(M3)))*i(vsense_x)*pf_on(v(EN))*v(fast)
+ *(pf_on(v(UP))*pf_room(v(VDD)-v(cp_b)) - pf_on(v(DN))*pf_room(v(cp_b)))

* filter halves
cpa VCTRL VSS 0.25p
cpb cp_b VSS 0.25p
cia ci_a VSS 13p
cib ci_b VSS 13p

* sharing
bshare_a VCTRL ci_a I=gon*pf_on(v(SHARE))*v(VCTRL,ci_a)
bshare_b cp_b ci_b I=gon*pf_on(v(SHARE))*v(cp_b,ci_b)

* halves joined in the normal gear
bjoin_p VCTRL cp_b I=gon*(1-v(fast))*v(VCTRL,cp_b)
bjoin_i ci_a ci_b I=gon*(1-v(fast))*v(ci_a,ci_b)

* precharge
bpre_pa VCTRL VMID I=gon*v(pre_on)*v(VCTRL,VMID)
bpre_pb cp_b VMID I=gon*v(pre_on)*v(cp_b,VMID)
bpre_ia ci_a VMID I=gon*v(pre_on)*v(ci_a,VMID)
bpre_ib ci_b VMID I=gon*v(pre_on)*v(ci_b,VMID)

* input loads
cup UP VSS 2f
cdn DN VSS 2f

* budget supply current (pumps, PFD and filter share 0.5 mW)
ibudget VDD VSS {0.4m/vdd}
.ends pump_filter
