relay loop with delay, behavioural model of the modulator
.param td=4n
.param input=0
.param cint=1.6p
.param idac=40u
.param z0=50

* input and start-up kick
* ramp keeps op solvable
vin vin 0 pwl(0 0 1n {input})
* balanced loop otherwise rests
vkick kick 0 pulse(0 10m 0 1n 1n 10n)
bin 0 x i = {idac}*(v(vin) + v(kick))
bdac x 0 i = {idac}*v(dac)
cint x 0 {cint}

* comparator and delay line
bcmp cmp 0 v = tanh(1e4*v(x))
rsource cmp line_in {z0}
tdelay line_in 0 line_out 0 z0={z0} td={td}
rload line_out 0 {z0}
* matched line halves swing
edac dac 0 line_out 0 2

.options reltol=1e-4
.control
* 10p step sets edge timing
tran 10p 1.5u 0 10p
wrdata relay_loop.txt v(dac)
rusage time
.endc
.end
