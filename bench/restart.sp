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
vclock1 clk_source clk_a pulse(0 {vdd} {t_release-0.5u} 1n 1n 49n 100n 170)
vclock2 clk_a clk_b pulse(0 {vdd} {t_again+t_width-0.5u} 1n 1n 49n 100n 90)
vclock3 clk_b 0 pulse(0 {vdd} {t_last-0.5u} 1n 1n 49n 100n 170)
rclk clk_source clk 50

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
