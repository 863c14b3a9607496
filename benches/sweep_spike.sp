* sweep_spike.sp    Spike-range lower corner from a multitone, sampled
.include benches/parts/fixture.sp

* 30 tones of 20 uV on a 100 Hz grid to 3 kHz, phases spread as k^2 to keep
* the crest factor low. From the operating point the LNA preset holds for 32
* cycles and the weak reset for 32 more, with the band stage reset through
* both.
Vdd   vdd        0 {vdd}
XCK   clk        0 bench_clock
Vmode mode_drive 0 {vdd}
Vrstl rstl_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vrstb rstb_drive 0 PWL(0 {vdd} 3.2m {vdd} 3.20001m 0)
Vpre  pre_drive  0 PWL(0 {vdd} 1.6m {vdd} 1.60001m 0)
Bsrc  tissue     0 V = 20u*(
+ sin(2*pi*100*time + pi*1/30)   + sin(2*pi*200*time + pi*4/30)   + sin(2*pi*300*time + pi*9/30)
+ + sin(2*pi*400*time + pi*16/30)  + sin(2*pi*500*time + pi*25/30)  + sin(2*pi*600*time + pi*36/30)
+ + sin(2*pi*700*time + pi*49/30)  + sin(2*pi*800*time + pi*64/30)  + sin(2*pi*900*time + pi*81/30)
+ + sin(2*pi*1000*time + pi*100/30) + sin(2*pi*1100*time + pi*121/30) + sin(2*pi*1200*time + pi*144/30)
+ + sin(2*pi*1300*time + pi*169/30) + sin(2*pi*1400*time + pi*196/30) + sin(2*pi*1500*time + pi*225/30)
+ + sin(2*pi*1600*time + pi*256/30) + sin(2*pi*1700*time + pi*289/30) + sin(2*pi*1800*time + pi*324/30)
+ + sin(2*pi*1900*time + pi*361/30) + sin(2*pi*2000*time + pi*400/30) + sin(2*pi*2100*time + pi*441/30)
+ + sin(2*pi*2200*time + pi*484/30) + sin(2*pi*2300*time + pi*529/30) + sin(2*pi*2400*time + pi*576/30)
+ + sin(2*pi*2500*time + pi*625/30) + sin(2*pi*2600*time + pi*676/30) + sin(2*pi*2700*time + pi*729/30)
+ + sin(2*pi*2800*time + pi*784/30) + sin(2*pi*2900*time + pi*841/30) + sin(2*pi*3000*time + pi*900/30))

.control
set num_threads=1
save v(clk) v(held) v(tissue)
tran 1u 17.7m 0 2u
wrdata tran.txt v(clk) v(held) v(tissue)
.endc
.end
