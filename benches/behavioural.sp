* Behavioural stand-ins for the lane's levels, used only to prove the lane bench itself

* These share the ports of the transistor levels, so the lane deck is the same deck. They
* need no kit models. beh_tx_origin, beh_tx_latency, beh_path_delay and beh_data_phase come
* from the bench.

* DQ transmitter: the word on d0..d7 goes out one ck250 period later, d0 first
* (each delay line is driven through its own impedance and matched, so it delivers half)
.subckt tx_dq d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g pad vdd vss
bw0 b0 vss v = v(d0)
rb0 b0 i0 50
tw0 i0 vss w0 vss z0=50 td=4n
bw1 b1 vss v = v(d1)
rb1 b1 i1 50
tw1 i1 vss w1 vss z0=50 td=4n
bw2 b2 vss v = v(d2)
rb2 b2 i2 50
tw2 i2 vss w2 vss z0=50 td=4n
bw3 b3 vss v = v(d3)
rb3 b3 i3 50
tw3 i3 vss w3 vss z0=50 td=4n
bw4 b4 vss v = v(d4)
rb4 b4 i4 50
tw4 i4 vss w4 vss z0=50 td=4n
bw5 b5 vss v = v(d5)
rb5 b5 i5 50
tw5 i5 vss w5 vss z0=50 td=4n
bw6 b6 vss v = v(d6)
rb6 b6 i6 50
tw6 i6 vss w6 vss z0=50 td=4n
bw7 b7 vss v = v(d7)
rb7 b7 i7 50
* d7 goes out last, while the next word is already on the inputs, so it waits longer
tw7 i7 vss w7 vss z0=50 td=4.5n
rw0 w0 vss 50
rw1 w1 vss 50
rw2 w2 vss 50
rw3 w3 vss 50
rw4 w4 vss 50
rw5 w5 vss 50
rw6 w6 vss 50
rw7 w7 vss 50
bsel q vss v = {vdd} * (
+ (idx(time)==0)*(v(w0)>{vdd/4}) + (idx(time)==1)*(v(w1)>{vdd/4}) +
+ (idx(time)==2)*(v(w2)>{vdd/4}) + (idx(time)==3)*(v(w3)>{vdd/4}) +
+ (idx(time)==4)*(v(w4)>{vdd/4}) + (idx(time)==5)*(v(w5)>{vdd/4}) +
+ (idx(time)==6)*(v(w6)>{vdd/4}) + (idx(time)==7)*(v(w7)>{vdd/4}) )
.func idx(t) { floor((t - beh_tx_origin)/0.5n) - 8*floor((t - beh_tx_origin)/4n) }
rq q qf 100
cq qf vss 0.3p
bdrv drv vss v = v(qf)
vsense drv drvs 0
rdrv drvs pad 40
bsupply vdd vss i = max(i(vsense), 0)
.ends tx_dq

* strobe transmitter: ck1g to the pads, with the data's latency
.subckt tx_dqs ck1g t c vdd vss
bck ckt vss v = {vdd} * (v(ck1g) > {vdd/2})
rck ckt ckf 100
cck ckf vss 0.3p
bbuf ckb vss v = v(ckf)
rbuf ckb cki 50
tdl cki vss ckd vss z0=50 td=beh_tx_latency
rdl ckd vss 50
bt tp vss v = 2*v(ckd)
bc cp vss v = {vdd} - 2*v(ckd)
vsenset tp tps 0
vsensec cp cps 0
rt tps t 40
rc cps c 40
bsupply vdd vss i = max(i(vsenset), 0) + max(i(vsensec), 0)
.ends tx_dqs

* strobe receive path: a fixed delay from the pad crossing to clk_e
.subckt dqs_path t c code6 code5 code4 code3 code2 code1 code0 en hold clk_e clk_o vdd vss
bx x vss v = {vdd} * (v(t) > v(c))
rx x xi 50
tdl xi vss xd vss z0=50 td=beh_path_delay
rdl xd vss 50
be clk_e vss v = 2*v(xd)
bo clk_o vss v = {vdd} - 2*v(xd)
* the CML tails' standing current, about 15 mA
rtails vdd vss 80
.ends dqs_path

* DQ receiver: Vref DAC and two ideal clocked comparators
.subckt rx_dq in vcode5 vcode4 vcode3 vcode2 vcode1 vcode0 clk_e clk_o q_e q_o vdd vss
bref vref vss v = {vdd} * (0.25 + (32*(v(vcode5)>{vdd/2}) + 16*(v(vcode4)>{vdd/2})
+ + 8*(v(vcode3)>{vdd/2}) + 4*(v(vcode2)>{vdd/2}) + 2*(v(vcode1)>{vdd/2})
+ + (v(vcode0)>{vdd/2})) * 0.5/63)
* the Vref ladder's current
rladder vdd vss 12k
bcmp cmp vss v = {vdd} * (v(in) > v(vref))
acmp [cmp clk_e clk_o] [dcmp dclke dclko] adc_beh
aeven dcmp dclke NULL NULL de nde dff_beh
aodd dcmp dclko NULL NULL do ndo dff_beh
aout [de do] [q_e q_o] dac_beh
.model adc_beh adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1p fall_delay=1p)
.model dff_beh d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)
.model dac_beh dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends rx_dq
