* ==============================================================================
* trim_dac.spice    seven-bit offset trim current DAC
* ==============================================================================

.subckt trim_dac sp sn code0 code1 code2 code3 code4 code5 code6 vbn speedb pdb vdd vss

* ------------------------------------------------------------------------------
* Local reference
* ------------------------------------------------------------------------------

* VBN halves with SPEED, but RS does not, so the units take their gate from
* a diode of their own whose width halves with the current. Four mirror
* units copy IREF (200 uA at 2 Gb/s, 100 uA at 1 Gb/s), and the pfet mirror
* passes a quarter of it to the diode.
XMr0  mirror  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMr1  mirror  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMr2  mirror  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58
XMr3  mirror  vbn  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.5
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

XMm0  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=2  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74
XMm1  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=2  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74
XMm2  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=2  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74
XMm3  mirror  mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=2  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74
* Long and at a low overdrive, so that its drain can sit far from the
* diode's without moving the current with the mode.
XMo   gate    mirror  vdd  vdd  sky130_fd_pr__pfet_01v8  w=32  l=2  nf=4
+     ad=4.64  as=6.96  pd=33.16  ps=49.74

* diode of seventeen units, and seventeen more switched in at 2 Gb/s
* Built of single units like the DAC's own, because the kit's model gives a
* device of many fingers a different current per finger than a single one.
XMd0  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd1  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd2  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd3  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd4  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd5  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd6  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd7  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd8  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd9  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd10  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd11  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd12  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd13  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd14  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd15  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMd16  gate  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh0  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh1  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh2  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh3  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh4  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh5  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh6  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh7  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh8  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh9  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh10  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh11  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh12  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh13  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh14  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh15  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMh16  half  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMs   gate  speed  half  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15
+     ad=1.16  as=1.16  pd=8.58  ps=8.58

* supply share of the diode current
* A share of the diode current comes from VDD through poly, so that the step
* follows (VDD - VGS) / R beside IREF. The slow corners run at 1.62 V with RS
* high and the fast one at 1.98 V with RS low, so the share narrows the
* step's spread over the corners. Each leg is split round a MOS capacitor, and
* the gate carries more, to keep VDD ripple out of the units.
XRa1  topa  fa  vss  sky130_fd_pr__res_high_po  w=0.35  l=50
XRa2  fa  gate  vss  sky130_fd_pr__res_high_po  w=0.35  l=50
XMfa  vss  fa  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=8  nf=2
+     ad=2.9  as=5.8  pd=20.58  ps=41.16
XRb1  topb  fb  vss  sky130_fd_pr__res_high_po  w=0.35  l=50
XRb2  fb  half  vss  sky130_fd_pr__res_high_po  w=0.35  l=50
XMfb  vss  fb  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=8  nf=2
+     ad=2.9  as=5.8  pd=20.58  ps=41.16
* The legs are cut in power-down, where VBN alone would not stop the units.
* The switches sit at VDD with a full VDD of gate drive, because at the gate
* end an nfet starved the legs at ss_cold.
XMpa  topa  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpb  topb  pd  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15
+     ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpd  gate  pd  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMg0  vss  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74
XMg1  vss  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74
XMg2  vss  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74
XMg3  vss  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=40  l=8  nf=4
+     ad=5.8  as=8.7  pd=41.16  ps=61.74

* PD again, from PDB
XMqp  pd  pdb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMqn  pd  pdb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

* SPEED again, from SPEEDB
XMsp  speed  speedb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMsn  speed  speedb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Bit drivers
* ------------------------------------------------------------------------------

* Filtered rail for the drivers.  A switch's gate sets its tail's voltage, and
* each unit's finite output resistance turns VDD ripple there into a
* differential current once the code is away from its middle (psr at tt,
* 2 Gb/s, seed 1: -35.4 dB at code 80 on VDD, -46.9 dB at code 63).  The
* drivers draw no static current, so the rail costs nothing in power-down.
XRdrv vdd  vdrv  vss  sky130_fd_pr__res_high_po  w=0.35  l=10
XMcd  vss  vdrv  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=8  nf=2
+     ad=2.9  as=5.8  pd=20.58  ps=41.16

XMa0  bar0  code0  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb0  bar0  code0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc0  bit0  bar0  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe0  bit0  bar0  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa1  bar1  code1  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb1  bar1  code1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc1  bit1  bar1  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe1  bit1  bar1  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa2  bar2  code2  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb2  bar2  code2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc2  bit2  bar2  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe2  bit2  bar2  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa3  bar3  code3  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb3  bar3  code3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc3  bit3  bar3  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe3  bit3  bar3  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa4  bar4  code4  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb4  bar4  code4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc4  bit4  bar4  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe4  bit4  bar4  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa5  bar5  code5  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb5  bar5  code5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc5  bit5  bar5  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe5  bit5  bar5  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

XMa6  bar6  code6  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMb6  bar6  code6  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMc6  bit6  bar6  vdrv  vdd  sky130_fd_pr__pfet_01v8  w=1  l=0.15
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMe6  bit6  bar6  vss  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15
+     ad=0.145  as=0.145  pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------

* A high bit sinks its units from SP, which raises OUTP less OUTN.
XMp0  sp  bit0  tail0  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMn0  sn  bar0  tail0  vss  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  nf=1
+     ad=0.145  as=0.145  pd=1.58  ps=1.58
XMp1  sp  bit1  tail1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=2
+     ad=0.145  as=0.29  pd=1.58  ps=3.16
XMn1  sn  bar1  tail1  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  nf=2
+     ad=0.145  as=0.29  pd=1.58  ps=3.16
XMp2  sp  bit2  tail2  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=4
+     ad=0.29  as=0.435  pd=3.16  ps=4.74
XMn2  sn  bar2  tail2  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  nf=4
+     ad=0.29  as=0.435  pd=3.16  ps=4.74
XMp3  sp  bit3  tail3  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=8
+     ad=0.58  as=0.725  pd=6.32  ps=7.9
XMn3  sn  bar3  tail3  vss  sky130_fd_pr__nfet_01v8  w=4  l=0.15  nf=8
+     ad=0.58  as=0.725  pd=6.32  ps=7.9
XMp4  sp  bit4  tail4  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.15  nf=16
+     ad=1.16  as=1.305  pd=12.64  ps=14.22
XMn4  sn  bar4  tail4  vss  sky130_fd_pr__nfet_01v8  w=8  l=0.15  nf=16
+     ad=1.16  as=1.305  pd=12.64  ps=14.22
XMp5  sp  bit5  tail5  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=32
+     ad=2.32  as=2.465  pd=25.28  ps=26.86
XMn5  sn  bar5  tail5  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.15  nf=32
+     ad=2.32  as=2.465  pd=25.28  ps=26.86
XMp6  sp  bit6  tail6  vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=64
+     ad=4.64  as=4.785  pd=50.56  ps=52.14
XMn6  sn  bar6  tail6  vss  sky130_fd_pr__nfet_01v8  w=32  l=0.15  nf=64
+     ad=4.64  as=4.785  pd=50.56  ps=52.14

* ------------------------------------------------------------------------------
* Units, about 2.4 uA each at tt
* ------------------------------------------------------------------------------

* One instance a unit, so that every bit holds exactly its share of units.
* bit 0
XMu0_0  tail0  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 1
XMu1_0  tail1  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu1_1  tail1  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 2
XMu2_0  tail2  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu2_1  tail2  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu2_2  tail2  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu2_3  tail2  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 3
XMu3_0  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_1  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_2  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_3  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_4  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_5  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_6  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu3_7  tail3  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 4
XMu4_0  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_1  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_2  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_3  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_4  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_5  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_6  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_7  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_8  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_9  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_10  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_11  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_12  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_13  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_14  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu4_15  tail4  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 5
XMu5_0  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_1  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_2  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_3  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_4  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_5  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_6  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_7  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_8  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_9  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_10  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_11  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_12  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_13  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_14  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_15  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_16  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_17  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_18  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_19  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_20  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_21  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_22  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_23  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_24  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_25  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_26  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_27  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_28  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_29  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_30  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu5_31  tail5  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

* bit 6
XMu6_0  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_1  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_2  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_3  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_4  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_5  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_6  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_7  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_8  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_9  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_10  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_11  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_12  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_13  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_14  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_15  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_16  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_17  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_18  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_19  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_20  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_21  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_22  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_23  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_24  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_25  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_26  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_27  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_28  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_29  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_30  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_31  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_32  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_33  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_34  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_35  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_36  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_37  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_38  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_39  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_40  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_41  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_42  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_43  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_44  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_45  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_46  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_47  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_48  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_49  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_50  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_51  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_52  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_53  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_54  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_55  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_56  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_57  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_58  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_59  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_60  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_61  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_62  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMu6_63  tail6  gate  vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=4
+     ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends trim_dac
