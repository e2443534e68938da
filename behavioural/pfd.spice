* Behavioural PFD

.subckt pfd REF DIV EN UP DN VDD VSS

* inputs
ain [REF DIV EN] [ref_d div_d en_d] pfd_in
.model pfd_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* tristate flops
aone one pfd_one
.model pfd_one d_pullup
aup one ref_d NULL reset up_q NULL pfd_ff
adn one div_d NULL reset dn_q NULL pfd_ff
.model pfd_ff d_dff(clk_delay=40p set_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)

* reset path
* The AND gate carries most of the reset delay, so both pumps are fully on before the reset.
aboth [up_q dn_q] both pfd_delay
.model pfd_delay d_and(rise_delay=250p fall_delay=10p)
aenb en_d en_n pfd_inv
.model pfd_inv d_inverter(rise_delay=5p fall_delay=5p)
areset [both en_n] reset pfd_or
.model pfd_or d_or(rise_delay=5p fall_delay=5p)

* outputs
aout [up_q dn_q] [up_o dn_o] pfd_out
.model pfd_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
rup up_o UP 200
rdn dn_o DN 200

* budget supply current (0.1 mW)
ibudget VDD VSS {0.1m/vdd}
.ends pfd
