snorx differential return loss at the pads
.include spice/la.sp

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* 100 ohm differential port at the tia common mode
vsp sp vcc dc -0.4 ac 0.5
vsn sn vcc dc -0.4 ac 0.5 180
rsp sp padp 50
rsn sn padn 50

* front end at the idle code
* the sampler bank is left off, because its latches have no operating point with the clocks frozen
* and three stages stand between it and the pads
xterm padp padn inp inn vcc 0 rx_term
xla inp inn dlp dln c0 c1 c2 c3 c4 c5 nbias vcc vdd 0 la
xbias nbias vcc vdd 0 cml_bias
vc5 c5 vdd 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
.control
set num_threads=1
ac lin 500 50meg 5.16g
let zdiff = (v(padp) - v(padn)) / ((v(sp) - v(padp)) / 50)
let gamma = (zdiff - 100) / (zdiff + 100)
let rl = -db(gamma)
let rl_min_db = vecmin(rl)
print rl_min_db
.endc
.end
