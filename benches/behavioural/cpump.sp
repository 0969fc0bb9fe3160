* behavioural pump for loop bring-up: beta times the replica current, held off by pen
.subckt cpump vdd vss up dn pen irep vctl pcode0 pcode1 pcode2 betazero=0.233
vsense vdd irep 0
bpump vctl vss i = 8*i(vsense)*{betazero}*pwr(1.0545, u(v(pcode0)-0.35) + 2*u(v(pcode1)-0.35) + 4*u(v(pcode2)-0.35))
+ *u(v(pen)-0.35)*(u(v(up)-0.35) - u(v(dn)-0.35))
.ends cpump
