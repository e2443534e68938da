* Habsp top level

.subckt habsp REF BIAS_EN VCO_EN PUMP_EN DIV_RSTB PRE GEAR BAND0 BAND1 BAND2 BAND3 M0 M1 M2 M3
+ CLKOUT DIVM LOCKWIN VDD VSS

* bias and references
xbias BIAS_EN iref_m iref_x iref_v vbb vmid VDD VSS bias

* phase detector and pumps
xpfd REF div PUMP_EN up dn VDD VSS pfd
xpump up dn M0 M1 M2 M3 PUMP_EN GEAR PRE share iref_m iref_x vmid vctrl VDD VSS pump_filter

* oscillator
xv2i vctrl BAND0 BAND1 BAND2 BAND3 vbb iref_v VCO_EN vbn vbp VDD VSS v2i
xring vbn vbb vbp BAND0 BAND1 BAND2 BAND3 VCO_EN p n VDD VSS ring

* output and divider clocks
xout p n VCO_EN CLKOUT VDD VSS outbuf
xckbuf p n VCO_EN ck VDD VSS outbuf
xdiv ck M0 M1 M2 M3 DIV_RSTB up dn div DIVM share LOCKWIN VDD VSS divider

* wire loads
* the long runs are PFD to pump, divider to PFD and filter, and the ring outputs to both buffers
cup up VSS 8f
cdn dn VSS 8f
cdiv div VSS 10f
cshare share VSS 10f
cvctrl vctrl VSS 5f
cirefm iref_m VSS 6f
cirefx iref_x VSS 6f
cirefv iref_v VSS 6f
cvbb vbb VSS 8f
cvmid vmid VSS 8f
cvbn vbn VSS 6f
cvbp vbp VSS 6f
cp p VSS 6f
cn n VSS 6f
cck ck VSS 8f
.ends habsp
