* Behavioural output buffer

.subckt outbuf P N EN OUT VDD VSS
.func outbuf_on(x) {0.5*(1+tanh((x-vdd/2)/0.05))}

bout out_o VSS V={vdd}*outbuf_on(v(EN))*0.5*(1+tanh((v(P)-v(N))/0.02))
rout out_o OUT 100

* budget supply current (1.5 mW)
bbudget VDD VSS I=1.5m/{vdd}*outbuf_on(v(EN))
.ends outbuf
