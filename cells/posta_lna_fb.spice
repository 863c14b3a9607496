* ==============================================================================
*  posta_lna_fb.spice    LNA capacitor network, pseudo-resistors, reset
* ==============================================================================

.subckt posta_lna_fb vin vrefel inp inn out vcm_lna rstg pre vdd vss

* ------------------------------------------------------------------------------
*  Signal side
* ------------------------------------------------------------------------------

* Cin 16.3 pF as 108 units of Cf, bottom plates on vin. Each unit is its own
* instance, so that every one draws its own mismatch.
XCN1    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN2    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN3    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN4    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN5    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN6    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN7    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN8    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN9    inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN10   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN11   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN12   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN13   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN14   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN15   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN16   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN17   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN18   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN19   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN20   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN21   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN22   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN23   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN24   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN25   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN26   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN27   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN28   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN29   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN30   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN31   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN32   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN33   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN34   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN35   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN36   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN37   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN38   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN39   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN40   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN41   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN42   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN43   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN44   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN45   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN46   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN47   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN48   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN49   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN50   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN51   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN52   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN53   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN54   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN55   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN56   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN57   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN58   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN59   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN60   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN61   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN62   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN63   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN64   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN65   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN66   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN67   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN68   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN69   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN70   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN71   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN72   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN73   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN74   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN75   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN76   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN77   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN78   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN79   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN80   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN81   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN82   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN83   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN84   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN85   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN86   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN87   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN88   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN89   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN90   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN91   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN92   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN93   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN94   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN95   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN96   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN97   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN98   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN99   inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN100  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN101  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN102  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN103  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN104  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN105  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN106  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN107  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCN108  inn  vin  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* Cf 0.15 pF, Cin/Cf 108 restores 40 dB after the electrode divider
XCFN   inn  out  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* inn has no DC path of its own here, the servo's return element in
* posta_lna_sv holds it

* Weak reset, about 1 Gohm at rstg = vrst, isolated p-well on vcm_lna
XSN   inn  rstg out  vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8   ad=0.12 as=0.12 pd=1.42 ps=1.42

* Preset, inn to out so that the OTA auto-zeroes, same isolated p-well. Low
* threshold, because vdd/2 of gate drive turns a plain nfet on only weakly at
* ss_cold.
XQN   inn  pre  out  vcm_lna sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Reference side
* ------------------------------------------------------------------------------

XCP1    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP2    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP3    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP4    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP5    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP6    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP7    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP8    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP9    inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP10   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP11   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP12   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP13   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP14   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP15   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP16   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP17   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP18   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP19   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP20   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP21   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP22   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP23   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP24   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP25   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP26   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP27   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP28   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP29   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP30   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP31   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP32   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP33   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP34   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP35   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP36   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP37   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP38   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP39   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP40   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP41   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP42   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP43   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP44   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP45   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP46   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP47   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP48   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP49   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP50   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP51   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP52   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP53   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP54   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP55   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP56   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP57   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP58   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP59   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP60   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP61   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP62   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP63   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP64   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP65   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP66   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP67   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP68   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP69   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP70   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP71   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP72   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP73   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP74   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP75   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP76   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP77   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP78   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP79   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP80   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP81   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP82   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP83   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP84   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP85   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP86   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP87   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP88   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP89   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP90   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP91   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP92   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP93   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP94   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP95   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP96   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP97   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP98   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP99   inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP100  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP101  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP102  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP103  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP104  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP105  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP106  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP107  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCP108  inp  vrefel sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCFP   inp  vcm_lna sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

XPP1  inp  gp   gp   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.47 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPP2  vcm_lna gp gp   vcm_lna sky130_fd_pr__pfet_01v8 W=0.42 L=0.47 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP1  inp  mp   pa   vcm_lna sky130_fd_pr__nfet_01v8 W=0.5  L=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
XNP2  pa   mp   mp   vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=16   ad=0.12 as=0.12 pd=1.42 ps=1.42
XNP3  vcm_lna mp pb   vcm_lna sky130_fd_pr__nfet_01v8 W=0.5  L=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
XNP4  pb   mp   mp   vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=16   ad=0.12 as=0.12 pd=1.42 ps=1.42

XSP   inp  rstg vcm_lna vcm_lna sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP   inp  pre  vcm_lna vcm_lna sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
*  Electrode DC path
* ------------------------------------------------------------------------------

* vin rests at vrefel, so the n-wells sit there too
XPV1  vin  gv   gv   vrefel sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPV2  vrefel gv gv    vrefel sky130_fd_pr__pfet_01v8 W=0.42 L=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends posta_lna_fb
