* whole-channel fixture

* supply ramp, reset high from the start
vsupply vdd 0 pwl(0 0 5u {vdd})
vrst rst_source 0 pwl(0 0 5u {vdd} {t_release} {vdd} {t_release+1n} 0)
rrst rst_source rst 50

* clock through 50 Ohm, from just before reset release for clock_cycles periods
vclock clk_source 0 pulse(0 {vdd} {t_release-0.5u} 1n 1n 49n 100n {clock_cycles})
rclk clk_source clk 50

* reference current with 10 MOhm in parallel
iref 0 iref 1u
rref iref 0 10meg
rthr ithr 0 10meg

* sensor: 200 fF and 1 pA of leakage
csensor in 0 200f
ileak 0 in 1p

* readout load
rread read_source read 50
cpdo pdo 0 1p

* device under test
x1 in iref ithr clk rst read pdo flag trim4 trim3 trim2 trim1 trim0 cal_done vdd 0 channel

* kit buffer loads on the digital outputs
xload_flag flag 0 0 vdd vdd load_flag sky130_fd_sc_hd__buf_2
xload_t4 trim4 0 0 vdd vdd load_t4 sky130_fd_sc_hd__buf_2
xload_t3 trim3 0 0 vdd vdd load_t3 sky130_fd_sc_hd__buf_2
xload_t2 trim2 0 0 vdd vdd load_t2 sky130_fd_sc_hd__buf_2
xload_t1 trim1 0 0 vdd vdd load_t1 sky130_fd_sc_hd__buf_2
xload_t0 trim0 0 0 vdd vdd load_t0 sky130_fd_sc_hd__buf_2
xload_done cal_done 0 0 vdd vdd load_done sky130_fd_sc_hd__buf_2
