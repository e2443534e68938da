* Habsp top level for the settling run, transistor bias, PFD, pumps and filter

* The oscillator, output buffers and divider are one behavioural block here. A copy of the
* V-to-I input branch (input device, source resistor, diode load) stands for its gate load on
* VCTRL. With drain and source grounded the copy loaded VCTRL 20 fF more than the V-to-I does.

.subckt habsp_settling REF BIAS_EN VCO_EN PUMP_EN DIV_RSTB PRE GEAR BAND0 BAND1 BAND2 BAND3
+ M0 M1 M2 M3 CLKOUT DIVM LOCKWIN VDD VSS

* bias and references
xbias BIAS_EN iref_m iref_x iref_v vbb vmid VDD VSS bias
riref_v iref_v VSS 100k

* phase detector and pumps
xpfd REF div PUMP_EN up dn VDD VSS pfd
xpump up dn M0 M1 M2 M3 PUMP_EN GEAR PRE share iref_m iref_x vmid vctrl VDD VSS pump_filter

* V-to-I input load
xin_copy din_copy vctrl xs_copy VSS sg13_lv_nmos w=10u l=0.26u ng=2
xrs_copy xs_copy VSS VSS rppd w=0.5u l=41u b=0
xmp1_copy din_copy din_copy VDD VDD sg13_lv_pmos w=10u l=1u ng=2

* oscillator and divider
xosc vctrl M0 M1 M2 M3 DIV_RSTB up dn div DIVM share LOCKWIN VDD VSS osc_divider
rclkout CLKOUT VSS 1meg

* wire loads as in the top level
cup up VSS 8f
cdn dn VSS 8f
cdiv div VSS 10f
cshare share VSS 10f
cvctrl vctrl VSS 5f
cirefm iref_m VSS 6f
cirefx iref_x VSS 6f
cvbb vbb VSS 8f
cvmid vmid VSS 8f
.ends habsp_settling
