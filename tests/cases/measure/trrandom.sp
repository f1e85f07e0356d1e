white noise voltage from a gaussian trrandom source
.param en=100n
.param step=20n
.param sigma={en/sqrt(2*step)}

vnoise noise 0 dc 0 trrandom(2 {step} 0 {sigma} 0)

* rndseed leaves stream unfixed
.options seed=1
.control
* 1250 bins below 1 MHz
tran 20n 1.25m
wrdata trrandom.txt v(noise)
rusage time
.endc
.end
