locus-peak reset in the middle of the search
.include $ROOT/spice/channel.spice

.param t_release=125u t_width=120u
.param t_again={t_release+17u} t_middle={t_again+t_width+8u} t_last={t_middle+t_width}
* The 10 MOhm across the threshold source draws about 85 nA from the pin at VBL, so the source
* carries that much more than the net threshold current.
.param ithr_leak=85n ithr_cal={2u+ithr_leak}

* supply ramp, reset high from the start
vsupply vdd 0 pwl(0 0 5u {vdd})

* an undisturbed search, a full reset, then a reset 8 us into the next search
vrst rst_source 0 pwl(0 0 5u {vdd} {t_release} {vdd} {t_release+1n} 0
+ {t_again} 0 {t_again+1n} {vdd} {t_again+t_width} {vdd} {t_again+t_width+1n} 0
+ {t_middle} 0 {t_middle+1n} {vdd} {t_last} {vdd} {t_last+1n} 0)
rrst rst_source rst 50

* clock through 50 Ohm during each search only
* Each window is a behavioural source with 1 ns edges, and an XSPICE triangle oscillator at 20 MHz
* puts a time point 0.5 ns after each crossing of mid-supply, as in the event benches' fixture.
.param start1={t_release-0.5u} end1={start1+155*100n-25n} grid1={start1+155*100n-49n}
.param start2={t_again+t_width-0.5u} end2={start2+90*100n-25n} grid2={start2+90*100n-49n}
.param start3={t_last-0.5u} end3={start3+155*100n-25n} grid3={start3+155*100n-49n}
bclock1 clk_source clk_a v = time > ({start1-25n}) && time < ({end1}) ? ({vdd/2})*(1+tanh(44*sin(({2*pi*1e7})*(time-({start1+0.5n}))))) : 0
bclock2 clk_a clk_b v = time > ({start2-25n}) && time < ({end2}) ? ({vdd/2})*(1+tanh(44*sin(({2*pi*1e7})*(time-({start2+0.5n}))))) : 0
bclock3 clk_b 0 v = time > ({start3-25n}) && time < ({end3}) ? ({vdd/2})*(1+tanh(44*sin(({2*pi*1e7})*(time-({start3+0.5n}))))) : 0
rclk clk_source clk 50
.model clock_grid_model triangle(cntl_array=[0 1] freq_array=[1 2e7] out_low=0 out_high=1 duty_cycle=0.5)
vgrid_on1 grid_on1 0 pwl(0 0 {start1+1n} 0 {start1+1.001n} 1 {grid1} 1 {grid1+0.001n} 0)
vgrid_on2 grid_on2 0 pwl(0 0 {start2+1n} 0 {start2+1.001n} 1 {grid2} 1 {grid2+0.001n} 0)
vgrid_on3 grid_on3 0 pwl(0 0 {start3+1n} 0 {start3+1.001n} 1 {grid3} 1 {grid3+0.001n} 0)
agrid1 grid_on1 clock_grid1 clock_grid_model
agrid2 grid_on2 clock_grid2 clock_grid_model
agrid3 grid_on3 clock_grid3 clock_grid_model
rgrid1 clock_grid1 0 1meg
rgrid2 clock_grid2 0 1meg
rgrid3 clock_grid3 0 1meg

.include $ROOT/bench/fixture_channel.spi

* threshold held at 2 uA, no charge and no read
ithr 0 ithr {ithr_cal}
vread read_source 0 0

* times for the control section
.csparam t_release={t_release}
.csparam t_last={t_last}
.csparam t_stop={t_last+17u}

.control
* restore ngspice's default truncation tolerance
* ngspice cuts trtol from 7 to 1 whenever XSPICE devices are present, here the logic's cosimulation
* and bridges, which makes a whole-channel run step about twice as finely as a block bench.
set xtrtol=7
save v(rst) v(cal_done) v(vdd) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n $&t_stop 0 500n uic
meas tran supply find v(vdd) at=50u
let half = supply / 2
let t_first_word = t_release + 16u
let t_last_word = t_last + 16u
meas tran t_fall when v(rst)=$&half fall=last
meas tran t_done when v(cal_done)=$&half rise=last

* trim words after each search
let first_word = 0
let last_word = 0
foreach bit 4 3 2 1 0
  meas tran first_level find v(trim$bit) at=$&t_first_word
  meas tran last_level find v(trim$bit) at=$&t_last_word
  let first_word = first_word + floor(first_level / supply + 0.5) * 2^$bit
  let last_word = last_word + floor(last_level / supply + 0.5) * 2^$bit
end
let code_change = abs(first_word - last_word)
let cal_done_us = (t_done - t_fall) * 1e6
echo "first_word = $&first_word"
echo "last_word = $&last_word"
echo "cal_done_us = $&cal_done_us"
echo "code_change = $&code_change"
.endc
.end
