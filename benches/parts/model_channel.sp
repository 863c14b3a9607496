* ==============================================================================
*  model_channel.sp    Channel operating point, spike noise and response
* ==============================================================================

* posta/model.py puts the corner's header and cells ahead of this body
.include benches/parts/fixture.sp

* spike range, resets and preset open, clock held high as in noise_spike
Vdd   vdd        0 {vdd}
Vsrc  tissue     0 dc 0 ac 1
XCK   clk        0 bench_clock_high
Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 0
Vrstb rstb_drive 0 0
Vpre  pre_drive  0 0

.control
set num_threads=1

* LNA operating point
op
let op_inp  = v(xdut.xlna.inp)
let op_inn  = v(xdut.xlna.inn)
let op_tail = v(xdut.xlna.xota.tail)
let op_x    = v(xdut.xlna.xota.x)
let op_d    = v(xdut.xlna.xota.d)
let op_s3   = v(xdut.xlna.xota.s3)
let op_s4   = v(xdut.xlna.xota.s4)
echo "OP inp $&op_inp"
echo "OP inn $&op_inn"
echo "OP tail $&op_tail"
echo "OP x $&op_x"
echo "OP d $&op_d"
echo "OP s3 $&op_s3"
echo "OP s4 $&op_s4"

* bias block outputs
let op_ib_lna = v(xdut.ib_lna)
let op_ib_buf = v(xdut.ib_buf)
let op_tail_s = v(xdut.tail_s)
let op_tail_f = v(xdut.tail_f)
let op_vrst   = v(xdut.vrst)
let op_vcm    = v(vcm)
echo "OP ib_lna $&op_ib_lna"
echo "OP ib_buf $&op_ib_buf"
echo "OP tail_s $&op_tail_s"
echo "OP tail_f $&op_tail_f"
echo "OP vrst $&op_vrst"
echo "OP vcm $&op_vcm"

* servo levels
let op_vint    = v(xdut.xlna.vint)
let op_lna_out = v(xdut.lna_out)
echo "OP vint $&op_vint"
echo "OP lna_out $&op_lna_out"

* spike-band input noise
noise v(vout) Vsrc lin 471 300 5k
setplot noise2
let vn = inoise_total*1e6
echo "NOISE vn_uvrms $&vn"

* response from the tissue
ac dec 20 1 1meg
wrdata channel_ac.txt v(vout) v(xdut.lna_out)
.endc
.end
