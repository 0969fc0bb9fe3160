* pulse-swallow counter, six prescaler periods a cycle, the first s of them by three
.subckt swallow vdd vss clk s0 s1 s2 fb mc

* six-state counter of tspc flops, states q0 q1 q2 in order 100 110 010 011 001 101
* the and-or term in flop 2 sends 000 and 111 into the cycle within two clocks
* output stacks put the clock device next to the output, as in the prescaler
np0a p0 q1 vdd vdd pmos_lvt nfin=2 $ two-high stack, 2 fins
np0b x0 clk p0 vdd pmos_lvt nfin=2 $ two-high stack, 2 fins
nn0a x0 q1 vss vss nmos_lvt nfin=1 $ inverter input stage, minimum
np0c y0 clk vdd vdd pmos_lvt nfin=1 $ precharge, minimum
nn0b y0 x0 n0 vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
nn0c n0 clk vss vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
np0d q0 y0 vdd vdd pmos_lvt nfin=1 $ output, minimum
nn0d q0 clk m0 vss nmos_lvt nfin=1 $ weak, keeps the dip small while y0 falls
nn0e m0 y0 vss vss nmos_lvt nfin=1 $ weak, keeps the dip small while y0 falls
cw1 p0 vss {0.15f*wscale}
cw2 x0 vss {0.15f*wscale}
cw3 y0 vss {0.15f*wscale}
cw4 n0 vss {0.15f*wscale}
cw5 q0 vss {0.15f*wscale}
cw6 m0 vss {0.15f*wscale}

np1a p1 q2 vdd vdd pmos_lvt nfin=2 $ two-high stack, 2 fins
np1b x1 clk p1 vdd pmos_lvt nfin=2 $ two-high stack, 2 fins
nn1a x1 q2 vss vss nmos_lvt nfin=1 $ inverter input stage, minimum
np1c y1 clk vdd vdd pmos_lvt nfin=1 $ precharge, minimum
nn1b y1 x1 n1 vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
nn1c n1 clk vss vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
np1d q1 y1 vdd vdd pmos_lvt nfin=1 $ output, minimum
nn1d q1 clk m1 vss nmos_lvt nfin=1 $ weak, keeps the dip small while y1 falls
nn1e m1 y1 vss vss nmos_lvt nfin=1 $ weak, keeps the dip small while y1 falls
cw7 p1 vss {0.15f*wscale}
cw8 x1 vss {0.15f*wscale}
cw9 y1 vss {0.15f*wscale}
cw10 n1 vss {0.15f*wscale}
cw11 q1 vss {0.15f*wscale}
cw12 m1 vss {0.15f*wscale}

np2a p2a q1b vdd vdd pmos_lvt nfin=2 $ three-high stack, 2 fins
np2b p2a q2b vdd vdd pmos_lvt nfin=2 $ three-high stack, 2 fins
np2c p2b q0 p2a vdd pmos_lvt nfin=2 $ three-high stack, 2 fins
np2d x2 clk p2b vdd pmos_lvt nfin=2 $ three-high stack, 2 fins
nn2a x2 q1b n2a vss nmos_lvt nfin=1 $ and-or pull-down, minimum
nn2b n2a q2b vss vss nmos_lvt nfin=1 $ and-or pull-down, minimum
nn2c x2 q0 vss vss nmos_lvt nfin=1 $ and-or pull-down, minimum
np2e y2 clk vdd vdd pmos_lvt nfin=1 $ precharge, minimum
nn2d y2 x2 n2 vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
nn2e n2 clk vss vss nmos_lvt nfin=2 $ evaluates ahead of the output stage
np2f q2 y2 vdd vdd pmos_lvt nfin=1 $ output, minimum
nn2f q2 clk m2 vss nmos_lvt nfin=1 $ weak, keeps the dip small while y2 falls
nn2g m2 y2 vss vss nmos_lvt nfin=1 $ weak, keeps the dip small while y2 falls
cw13 p2a vss {0.15f*wscale}
cw14 p2b vss {0.15f*wscale}
cw15 x2 vss {0.15f*wscale}
cw16 n2a vss {0.15f*wscale}
cw17 y2 vss {0.15f*wscale}
cw18 n2 vss {0.15f*wscale}
cw19 q2 vss {0.15f*wscale}
cw20 m2 vss {0.15f*wscale}

* complements
npq1b q1b q1 vdd vdd pmos_lvt nfin=1 $ four gate pairs, minimum
nnq1b q1b q1 vss vss nmos_lvt nfin=1 $ four gate pairs, minimum
npq2b q2b q2 vdd vdd pmos_lvt nfin=1 $ two gate pairs, minimum
nnq2b q2b q2 vss vss nmos_lvt nfin=1 $ two gate pairs, minimum
cw21 q1b vss {0.15f*wscale}
cw22 q2b vss {0.15f*wscale}

* s is taken in during states 001 and 101, where mc is low whatever s is
npena enb q1b vdd vdd pmos_lvt nfin=1 $ nand, minimum
npenb enb q2 vdd vdd pmos_lvt nfin=1 $ nand, minimum
nnena enb q1b ne vss nmos_lvt nfin=1 $ nand, minimum
nnenb ne q2 vss vss nmos_lvt nfin=1 $ nand, minimum
npen en enb vdd vdd pmos_lvt nfin=1 $ three gates, minimum
nnen en enb vss vss nmos_lvt nfin=1 $ three gates, minimum
nnpass0 s0 en l0 vss nmos_lvt nfin=1 $ pass gate, minimum
nppass0 s0 enb l0 vdd pmos_lvt nfin=1 $ pass gate, minimum
nnpass1 s1 en l1 vss nmos_lvt nfin=1 $ pass gate, minimum
nppass1 s1 enb l1 vdd pmos_lvt nfin=1 $ pass gate, minimum
nnpass2 s2 en l2 vss nmos_lvt nfin=1 $ pass gate, minimum
nppass2 s2 enb l2 vdd pmos_lvt nfin=1 $ pass gate, minimum
cw23 enb vss {0.15f*wscale}
cw24 ne vss {0.15f*wscale}
cw25 en vss {0.15f*wscale}

* weak keepers settle an s that steps just as the gates close to 0 or 1, so no cycle is cut
npkeep0 lb0 l0 vdd vdd pmos_lvt nfin=1 $ keeper, minimum
nnkeep0 lb0 l0 vss vss nmos_lvt nfin=1 $ keeper, minimum
npback0 l0 lb0 vdd vdd pmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
nnback0 l0 lb0 vss vss nmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
npkeep1 lb1 l1 vdd vdd pmos_lvt nfin=1 $ keeper, minimum
nnkeep1 lb1 l1 vss vss nmos_lvt nfin=1 $ keeper, minimum
npback1 l1 lb1 vdd vdd pmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
nnback1 l1 lb1 vss vss nmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
npkeep2 lb2 l2 vdd vdd pmos_lvt nfin=1 $ keeper, minimum
nnkeep2 lb2 l2 vss vss nmos_lvt nfin=1 $ keeper, minimum
npback2 l2 lb2 vdd vdd pmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
nnback2 l2 lb2 vss vss nmos_lvt nfin=1 l=42n $ double length, the open gate overrides it
cw26 l0 vss {0.15f*wscale}
cw27 l1 vss {0.15f*wscale}
cw28 l2 vss {0.15f*wscale}
cw29 lb0 vss {0.15f*wscale}
cw30 lb1 vss {0.15f*wscale}
cw31 lb2 vss {0.15f*wscale}

* mc = q2b (l2 + l1 (l0 + q0) + l0 q1b) + l2 q1, the first s states of the cycle
nnmca mcz q2b na vss nmos_lvt nfin=1 $ complex gate, minimum
nnmcb na l2 vss vss nmos_lvt nfin=1 $ complex gate, minimum
nnmcc na l1 nb vss nmos_lvt nfin=1 $ complex gate, minimum
nnmcd nb l0 vss vss nmos_lvt nfin=1 $ complex gate, minimum
nnmce nb q0 vss vss nmos_lvt nfin=1 $ complex gate, minimum
nnmcf na l0 nc vss nmos_lvt nfin=1 $ complex gate, minimum
nnmcg nc q1b vss vss nmos_lvt nfin=1 $ complex gate, minimum
nnmch mcz l2 nd vss nmos_lvt nfin=1 $ complex gate, minimum
nnmci nd q1 vss vss nmos_lvt nfin=1 $ complex gate, minimum
npmca pd l2 vdd vdd pmos_lvt nfin=1 $ complex gate, minimum
npmcb pd q1 vdd vdd pmos_lvt nfin=1 $ complex gate, minimum
npmcc mcz q2b pd vdd pmos_lvt nfin=1 $ complex gate, minimum
npmcd pe l2 pd vdd pmos_lvt nfin=1 $ complex gate, minimum
npmce pg l1 pe vdd pmos_lvt nfin=1 $ complex gate, minimum
npmcf pf l0 pe vdd pmos_lvt nfin=1 $ complex gate, minimum
npmcg pg q0 pf vdd pmos_lvt nfin=1 $ complex gate, minimum
npmch mcz l0 pg vdd pmos_lvt nfin=1 $ complex gate, minimum
npmci mcz q1b pg vdd pmos_lvt nfin=1 $ complex gate, minimum
cw32 mcz vss {0.15f*wscale}
cw33 na vss {0.15f*wscale}
cw34 nb vss {0.15f*wscale}
cw35 nc vss {0.15f*wscale}
cw36 nd vss {0.15f*wscale}
cw37 pd vss {0.15f*wscale}
cw38 pe vss {0.15f*wscale}
cw39 pf vss {0.15f*wscale}
cw40 pg vss {0.15f*wscale}

* outputs
npmc mc mcz vdd vdd pmos_lvt nfin=1 $ one prescaler gate pair and wire
nnmc mc mcz vss vss nmos_lvt nfin=1 $ one prescaler gate pair and wire
npfb fb q1b vdd vdd pmos_lvt nfin=4 $ 5 ff of detector inputs and wire
nnfb fb q1b vss vss nmos_lvt nfin=4 $ 5 ff of detector inputs and wire
.ends swallow
