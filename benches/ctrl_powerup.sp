* ctrl_powerup.sp    Controller standard cells alone, power-up sequence
.include benches/parts/bench_parts.sp

* routed cells as transistors from make ctrl
.include $ROOT/build/ctrl/posta_ctrl.spice

* The first 3.6 ms of ctrl_cells: supply ramp, rst_n released 20 us after
* it, preset and weak reset, and 0.2 ms of the run phase in which a restart
* would set rst_pre or rst_lna again.
.subckt ctrl_load a vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_load
Vdd   vdd        0 PWL(0 0 100u {vdd})
XCK   clk        0 bench_clock_marked
Vmode mode_drive 0 PWL(0 0 100u {vdd})
Vrstn rstn_drive 0 PWL(0 0 120u 0 120.005u {vdd})
Rmode mode_drive mode  1k
Rrstn rstn_drive rst_n 1k

XCTRL clk rst_n mode mode_sync rst_pre rst_lna rst_bpf park valid vdd 0 posta_ctrl
XL1   mode_sync vdd 0 ctrl_load
XL2   rst_pre   vdd 0 ctrl_load
XL3   rst_lna   vdd 0 ctrl_load
XL4   rst_bpf   vdd 0 ctrl_load
XL5   park      vdd 0 ctrl_load
XL6   valid     vdd 0 ctrl_load
Cw_mode_sync mode_sync 0 10f
Cw_rst_pre   rst_pre   0 10f
Cw_rst_lna   rst_lna   0 10f
Cw_rst_bpf   rst_bpf   0 10f
Cw_park      park      0 10f
Cw_valid     valid     0 20f

* same solver settings as ctrl_cells
.option klu bypass=1 reltol=1e-5

.control
set num_threads=1
save v(clk) v(rst_n) v(mode) v(mode_sync) v(rst_pre) v(rst_lna) v(rst_bpf) v(park) v(valid)
tran 1u 3.6m 0 5u uic
wrdata ctrl.txt v(clk) v(rst_n) v(mode) v(mode_sync) v(rst_pre) v(rst_lna) v(rst_bpf) v(park) v(valid)
.endc
.end
