* ctrl_cells.sp    Controller standard cells alone, sequence in clock cycles
.include benches/parts/bench_parts.sp

* Supply ramps in 100 us, and rst_n is released 20 us after the ramp. The
* range changes to field at 7.01 ms and back to spike at 18.01 ms, away from
* the clock edges. Each output drives an inverter like the clock
* generator's input.
.subckt ctrl_load a vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ctrl_load
Vdd   vdd        0 PWL(0 0 100u {vdd})
XCK   clk        0 bench_clock_marked
Vmode mode_drive 0 PWL(0 0 100u {vdd} 7.01m {vdd} 7.010005m 0 18.01m 0 18.010005m {vdd})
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

* KLU solves the matrix of the controller's standard cells faster, and
* bypass skips the cells whose terminals hold still. At reltol 1e-3 and
* 3e-4 the flops still took their data on some falling edges, with Newton
* settling the master and slave latches of a flop at mid-rail within one
* step while its clock held still. At 1e-4 a toggling count bit still stuck
* in some mismatch samples, so reltol is 1e-5.
.option klu bypass=1 reltol=1e-5

.control
set num_threads=1
save v(clk) v(rst_n) v(mode) v(mode_sync) v(rst_pre) v(rst_lna) v(rst_bpf) v(park) v(valid) v(vdd) i(vdd)
tran 1u 23m 0 5u uic
wrdata ctrl.txt v(clk) v(rst_n) v(mode) v(mode_sync) v(rst_pre) v(rst_lna) v(rst_bpf) v(park) v(valid)
let supply = -v(vdd) * i(vdd)
meas tran p_avg avg supply from=20m to=23m
let p_ctrl_nw = 1e9 * p_avg
print p_ctrl_nw
.endc
.end
