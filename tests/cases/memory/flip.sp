memory check: toroid_sa decided either side of its trip after a full-scale decision
.include HEADER
.include NETLIST
.option method=gear

* sa2's common mode at tt; each input side holds half of INP - INN, first
* 125 mV, then half the probe from 2.7 ns on
vdd vdd 0 dc 1.2
vcm cm 0 dc 0.311
vclk clk 0 pwl(0 0 0.2n 0 0.25n 1.2 5.2n 1.2 5.25n 0 10.2n 0 10.25n 1.2)

* after a positive decision, probes of 0.80 and 0.50 mV
va1 inpa cm pwl(0 125m 2.7n 125m 2.8n 0.40m)
va2 cm inna pwl(0 125m 2.7n 125m 2.8n 0.40m)
vb1 inpb cm pwl(0 125m 2.7n 125m 2.8n 0.25m)
vb2 cm innb pwl(0 125m 2.7n 125m 2.8n 0.25m)

* after a negative decision, probes of -0.50 and -0.80 mV
vc1 inpc cm pwl(0 -125m 2.7n -125m 2.8n -0.25m)
vc2 cm innc pwl(0 -125m 2.7n -125m 2.8n -0.25m)
vd1 inpd cm pwl(0 -125m 2.7n -125m 2.8n -0.40m)
vd2 cm innd pwl(0 -125m 2.7n -125m 2.8n -0.40m)

ia vdd nba dc 12u
xbiasa nba nba 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
ib vdd nbb dc 12u
xbiasb nbb nbb 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
ic vdd nbc dc 12u
xbiasc nbc nbc 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1
id vdd nbd dc 12u
xbiasd nbd nbd 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1

xa inpa inna clk outpa outna nba vdd 0 0 toroid_sa
xb inpb innb clk outpb outnb nbb vdd 0 0 toroid_sa
xc inpc innc clk outpc outnc nbc vdd 0 0 toroid_sa
xd inpd innd clk outpd outnd nbd vdd 0 0 toroid_sa

.control
set num_threads=1
tran 2.5p 14.25n 0 2.5p
let da = v(outpa) - v(outna)
let db = v(outpb) - v(outnb)
let dc = v(outpc) - v(outnc)
let dd = v(outpd) - v(outnd)
meas tran firsta find da at=5.2n
meas tran firstc find dc at=5.2n
meas tran seconda find da at=14.2n
meas tran secondb find db at=14.2n
meas tran secondc find dc at=14.2n
meas tran secondd find dd at=14.2n
echo flip_first $&firsta $&firstc
echo flip_second $&seconda $&secondb $&secondc $&secondd
.endc
.end
