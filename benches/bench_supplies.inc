* TIMING
* The clock starts once the supplies are up. Clock edges cross half the supply at tclock + 50 ps + k period.
.param period=6.25n freq=20e6 tclock=25n tramp=20n
.param vcm_bench=0.6
.csparam edge0={tclock + 50p} cycle={period} half={vdd/2}

* SUPPLIES AND REFERENCES
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vdd_d vdd_d 0 pwl(0 0 {tramp} {vdd})
Iref 0 iref pwl(0 0 {tramp} 10u)
Vcm vcm_source 0 {vcm_bench}
Rcm vcm_source vcm 100

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} {tclock} 100p 100p {period/2 - 100p} {period})
Rclk clk_source clk 100
