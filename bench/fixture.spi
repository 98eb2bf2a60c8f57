* whole-channel fixture

* supply ramp, reset high from the start
vsupply vdd 0 pwl(0 0 5u {vdd})
vrst rst_source 0 pwl(0 0 5u {vdd} {t_release} {vdd} {t_release+1n} 0)
rrst rst_source rst 50

* clock through 50 Ohm, from just before reset release for clock_cycles periods
vclock clk_source 0 pulse(0 {vdd} {t_release-0.5u} 1n 1n 49n 100n {clock_cycles})
rclk clk_source clk 50

* loads, sources and the channel
.include $ROOT/bench/fixture_channel.spi
