* ==============================================================================
*  channel_fixture.sp    Channel top with its supplies, electrode and sampler
* ==============================================================================

.include benches/parts/bench_parts.sp
.include benches/parts/posta.sp
.include cells/posta_channel.spice
.include benches/parts/ctrl_cosim.sp

* sampler supply, apart from the channel's vdd that each deck drives
Vdds vdds 0 {vdd}

* references
XIB  ibias vdd bench_bias
XVCM vcm vdd 0 bench_vcm

* electrode, reference electrode at tissue potential
XEL  tissue vin bench_electrode

* mode and reset through 1 kOhm
Rmode mode_drive mode  1k
Rrstn rstn_drive rst_n 1k

XDUT vin 0 vout mode rst_n clk ibias vcm valid vdd 0 posta_channel
XSAM vout clk held vdds 0 bench_sampler
Cw_valid valid 0 20f
