* behavioural idac for loop bring-up
.subckt idac vdd vss nbias vctl irep code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ ibase=1.365e-3 ilsb=0.264e-6
bsink vctl vss i = {ibase} + {ilsb}*(u(v(code0)-0.35) + 2*u(v(code1)-0.35) + 4*u(v(code2)-0.35) + 8*u(v(code3)-0.35)
+ + 16*u(v(code4)-0.35) + 32*u(v(code5)-0.35) + 64*u(v(code6)-0.35) + 128*u(v(code7)-0.35) + 256*u(v(code8)-0.35)
+ + 512*u(v(code9)-0.35))
breplica irep vss i = ({ibase} + {ilsb}*(u(v(code0)-0.35) + 2*u(v(code1)-0.35) + 4*u(v(code2)-0.35) + 8*u(v(code3)-0.35)
+ + 16*u(v(code4)-0.35) + 32*u(v(code5)-0.35) + 64*u(v(code6)-0.35) + 128*u(v(code7)-0.35) + 256*u(v(code8)-0.35)
+ + 512*u(v(code9)-0.35)))/8
.ends idac
