* whole-channel loads and sources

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
