thd of a tanh stage, for the cross-check with the ngspice fourier command
* a 1 GHz sine through an offset tanh, so that the output holds odd and even harmonics
vin in 0 sin(0 1 1g)
bout out 0 v = 0.25 * tanh(0.8 * v(in) + 0.2)
rload out 0 1k

.control
* 2 ns to settle, then four whole periods on a uniform 1 ps grid, as in the chain's thd bench
tran 1p 6n 2n 1p
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata thd_code0.txt v(out)

* fourier resamples its last nperiods periods onto fourgridsize points, here the samples of the file
set nperiods=4
set fourgridsize=4000
fourier 1e9 v(out)

let swing = vecmax(v(out)) - vecmin(v(out))
print swing
.endc
.end
