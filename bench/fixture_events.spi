* whole-channel fixture for the event benches

* supply ramp, reset high from the start
.param t_ramp=5u
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})
vrst rst_source 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+1n} 0)
rrst rst_source rst 50

* clock through 50 Ohm, from just before reset release for clock_cycles periods
* The edges take about 1 ns from 10% to 90% and come from a behavioural source, which sets no
* breakpoints of its own.
.param clock_start={t_release-0.5u} clock_end={clock_start+clock_cycles*100n-25n}
.param grid_end={clock_start+clock_cycles*100n-49n}
bclock clk_source 0 v = time > ({clock_start-25n}) && time < ({clock_end}) ? ({vdd/2})*(1+tanh(44*sin(({2*pi*1e7})*(time-({clock_start+0.5n}))))) : 0
rclk clk_source clk 50

* time points at the clock edges
* An XSPICE triangle oscillator at 20 MHz sets a temporary breakpoint 0.5 ns after each crossing of
* mid-supply, where the logic then sees the edge. The breakpoints of a pulse source, whether its 1 ns
* corners or a grid, cut the next step to a tenth, and 25 or 10 time points followed in every clock
* period. A temporary breakpoint leaves the step to the circuit, so a quiet period takes two.
vclock_grid clock_grid_on 0 pwl(0 0 {clock_start+1n} 0 {clock_start+1.001n} 1 {grid_end} 1 {grid_end+0.001n} 0)
aclock_grid clock_grid_on clock_grid clock_grid_model
.model clock_grid_model triangle(cntl_array=[0 1] freq_array=[1 2e7] out_low=0 out_high=1 duty_cycle=0.5)
rclock_grid clock_grid 0 1meg

* loads, sources and the channel
.include $ROOT/bench/fixture_channel.spi
