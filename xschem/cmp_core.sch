v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_core: PMOS-input double-tail dynamic comparator. CLK high = evaluate, CLK low = reset.
Stage 1 integrates. CLK rises, CLKB falls: the tail MT turns on and MR1/MR2 release DP and DN from VSS.
DP and DN rise together (common mode); DN rises faster when INP > INN, since M2 then takes more of the
tail current. The pair's n-well sits on VDD: its body effect raises SRC at a low input common mode (0.45 V instead of 0.31 V
at 0.05 V in, ff 125 C; 0.53 V at tt), the headroom that stage 1 needs there; SRC is 0.90 V at 0.5 V in (tt).
Stage 1 must hand over while DP/DN stay below SRC - 4 UT.
Stage 2 regenerates: M3/M4 (gates DN/DP) start to conduct as DP/DN pass about 0.3 V and discharge XN/XP, then
the latch M5..M8 with its own clocked tail MT2 takes LN or LP to VSS. Regeneration swings XP XN LP LN rail to
rail away from the pair; at a small input DP/DN move together, so what reaches INP/INN through M1/M2 is common mode.
At a large input (0.1 V and up) the pair is fully steered: the conducting device alone inverts, DP or DN rises
alone, and that device takes its channel charge from its own plate: the pair's area (M1) and MS's place (MS) keep
that small.
Outputs: OUTP and OUTN are both high in reset; the side that loses falls. INP > INN leaves OUTP high (bit 1) and
takes OUTN low. Two inverters buffer each latch node, so the SR latch of the level above, whose input load
depends on its state, loads LP and LN equally.
Tail shut-off: DONE = NAND(OUTP, OUTN) opens MS once an output has fallen, so stage 1 stops integrating.
Offset: 2.9 mV sigma over 10 mismatch samples at tt, extracted (the pair alone 3.1 mV); no trim in this cell, the calibration takes it.
Junction areas: the kit's sg13_lv wrapper computes as, ad, ps, pd from w and ng (none given here).} -700 -1100 0 0 0.3 0.3 {}
C {iopin.sym} -700 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -530 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -500 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -470 0 0 {name=p4 lab=INN}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=CLK}
C {iopin.sym} -700 -410 0 0 {name=p6 lab=OUTP}
C {iopin.sym} -700 -380 0 0 {name=p7 lab=OUTN}
T {ports in SPICE order: VDD VSS INP INN CLK OUTP OUTN} -700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -450 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -380 -420 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} -420 -450 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -380 -450 0 0 {name=l4 lab=VDD}
T {MCP 1u/0.13u: clock inverter, makes CLKB in the cell} -440 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -380 -270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -420 -300 0 0 {name=l7 lab=CLK}
C {lab_pin.sym} -380 -300 0 0 {name=l8 lab=VSS}
T {MCN 0.5u/0.13u: drives MT and MR1/MR2, about 8 fF, sub-ns edges} -440 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -650 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -680 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 120 -620 0 0 {name=l10 lab=TAILS}
C {lab_pin.sym} 80 -650 0 0 {name=l11 lab=DONE}
C {lab_pin.sym} 120 -650 0 0 {name=l12 lab=VDD}
T {MS 1u/0.13u: tail shut-off: DONE opens it once the latch has decided; DP/DN stop near 0.35 V instead of SRC, about a third
of the energy a decision. VDD - MS - TAILS - MT - SRC: DONE's edge reaches TAILS, which MT's channel keeps from SRC
(beside SRC it put a 0.27 mV spike on the plates)} 60 -605 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -450 0 0 {name=MT l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -480 0 0 {name=l13 lab=TAILS}
C {lab_pin.sym} 120 -420 0 0 {name=l14 lab=SRC}
C {lab_pin.sym} 80 -450 0 0 {name=l15 lab=CLKB}
C {lab_pin.sym} 120 -450 0 0 {name=l16 lab=VDD}
T {MT 0.15u/3u: tail: long and narrow, 1..5 uA, pair in weak inversion at both ends; triode at 0.5 V in (ss)} 60 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -450 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -480 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2270 -420 0 0 {name=l18 lab=DONE}
C {lab_pin.sym} 2230 -450 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 2270 -450 0 0 {name=l20 lab=VDD}
T {MD1 0.3u/0.13u: DONE = NAND(OUTP, OUTN): low in reset,} 2210 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -450 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -480 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 2520 -420 0 0 {name=l22 lab=DONE}
C {lab_pin.sym} 2480 -450 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 2520 -450 0 0 {name=l24 lab=VDD}
T {MD2 0.3u/0.13u: high once either output has fallen} 2460 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -250 0 0 {name=MD3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -280 0 0 {name=l25 lab=DONE}
C {lab_pin.sym} 2270 -220 0 0 {name=l26 lab=ND}
C {lab_pin.sym} 2230 -250 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 2270 -250 0 0 {name=l28 lab=VSS}
T {MD3 0.3u/0.13u: minimum size: it only drives MS} 2210 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -50 0 0 {name=MD4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -80 0 0 {name=l29 lab=ND}
C {lab_pin.sym} 2270 -20 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 2230 -50 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 2270 -50 0 0 {name=l32 lab=VSS}
T {MD4 0.3u/0.13u: minimum size} 2210 -5 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=0.35u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l33 lab=SRC}
C {lab_pin.sym} 20 -220 0 0 {name=l34 lab=DP}
C {lab_pin.sym} -20 -250 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 20 -250 0 0 {name=l36 lab=VDD}
T {M1 2.8u/0.35u ng=2: input pair: W/L 8 keeps weak inversion, gm/I near peak; n-well on VDD. WL 1 um2, sigma(Vt) 2.2 mV:
the calibration takes the offset, and a fully steered pair's conducting device takes its channel charge from one plate,
so the area is set by kickback (0.27 mV at full scale, fast_hot, against 0.70 at 2 um2) and noise} -40 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -250 0 0 {name=M2 l=0.35u w=2.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -280 0 0 {name=l37 lab=SRC}
C {lab_pin.sym} 270 -220 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 230 -250 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 270 -250 0 0 {name=l40 lab=VDD}
T {M2 2.8u/0.35u ng=2: as M1 (common-centroid pair in layout)} 210 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l41 lab=DP}
C {lab_pin.sym} 20 -20 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} -20 -50 0 0 {name=l43 lab=CLKB}
C {lab_pin.sym} 20 -50 0 0 {name=l44 lab=VSS}
T {MR1 0.3u/0.13u: reset of DP to VSS, small: little charge at release} -40 -5 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -50 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -80 0 0 {name=l45 lab=DN}
C {lab_pin.sym} 270 -20 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 230 -50 0 0 {name=l47 lab=CLKB}
C {lab_pin.sym} 270 -50 0 0 {name=l48 lab=VSS}
T {MR2 0.3u/0.13u: as MR1} 210 -5 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -450 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -480 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 620 -420 0 0 {name=l50 lab=XN}
C {lab_pin.sym} 580 -450 0 0 {name=l51 lab=CLK}
C {lab_pin.sym} 620 -450 0 0 {name=l52 lab=VDD}
T {M11 0.5u/0.13u: precharge XN to VDD in reset} 560 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -450 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -480 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 870 -420 0 0 {name=l54 lab=XP}
C {lab_pin.sym} 830 -450 0 0 {name=l55 lab=CLK}
C {lab_pin.sym} 870 -450 0 0 {name=l56 lab=VDD}
T {M12 0.5u/0.13u: precharge XP to VDD in reset} 810 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -450 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -480 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1120 -420 0 0 {name=l58 lab=LN}
C {lab_pin.sym} 1080 -450 0 0 {name=l59 lab=CLK}
C {lab_pin.sym} 1120 -450 0 0 {name=l60 lab=VDD}
T {M9 0.5u/0.13u: precharge LN to VDD in reset} 1060 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -450 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -480 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1370 -420 0 0 {name=l62 lab=LP}
C {lab_pin.sym} 1330 -450 0 0 {name=l63 lab=CLK}
C {lab_pin.sym} 1370 -450 0 0 {name=l64 lab=VDD}
T {M10 0.5u/0.13u: precharge LP to VDD in reset} 1310 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -250 0 0 {name=M7 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -220 0 0 {name=l66 lab=LN}
C {lab_pin.sym} 1080 -250 0 0 {name=l67 lab=LP}
C {lab_pin.sym} 1120 -250 0 0 {name=l68 lab=VDD}
T {M7 1u/0.3u: latch PMOS: longer than minimum against dl and roll-off mismatch} 1060 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -250 0 0 {name=M8 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -280 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1370 -220 0 0 {name=l70 lab=LP}
C {lab_pin.sym} 1330 -250 0 0 {name=l71 lab=LN}
C {lab_pin.sym} 1370 -250 0 0 {name=l72 lab=VDD}
T {M8 1u/0.3u: as M7} 1310 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l73 lab=LN}
C {lab_pin.sym} 1120 -20 0 0 {name=l74 lab=XN}
C {lab_pin.sym} 1080 -50 0 0 {name=l75 lab=LP}
C {lab_pin.sym} 1120 -50 0 0 {name=l76 lab=VSS}
T {M5 1u/0.5u: latch NMOS: 0.5u long, sigma(Vt) 5.5 mV, 0.1 mV at the input} 1060 -5 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -50 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 -80 0 0 {name=l77 lab=LP}
C {lab_pin.sym} 1370 -20 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 1330 -50 0 0 {name=l79 lab=LN}
C {lab_pin.sym} 1370 -50 0 0 {name=l80 lab=VSS}
T {M6 1u/0.5u: as M5} 1310 -5 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l81 lab=XN}
C {lab_pin.sym} 620 180 0 0 {name=l82 lab=TAIL2}
C {lab_pin.sym} 580 150 0 0 {name=l83 lab=DN}
C {lab_pin.sym} 620 150 0 0 {name=l84 lab=VSS}
T {M3 1u/8u: stage-2 input: W/L 1/8 moves the hand-over up to 0.3 V at ff 125 C (A1 3.7 there); WL 8 um2, sigma(Vt) 1.4 mV, /A1} 560 195 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 150 0 0 {name=M4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 120 0 0 {name=l85 lab=XP}
C {lab_pin.sym} 870 180 0 0 {name=l86 lab=TAIL2}
C {lab_pin.sym} 830 150 0 0 {name=l87 lab=DP}
C {lab_pin.sym} 870 150 0 0 {name=l88 lab=VSS}
T {M4 1u/8u: as M3} 810 195 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 725 350 0 0 {name=MT2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 745 320 0 0 {name=l89 lab=TAIL2}
C {lab_pin.sym} 745 380 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 705 350 0 0 {name=l91 lab=CLK}
C {lab_pin.sym} 745 350 0 0 {name=l92 lab=VSS}
T {MT2 4u/0.13u ng=2: stage-2 clocked tail: a wide switch, little headroom} 685 395 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -450 0 0 {name=MB1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -480 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1720 -420 0 0 {name=l94 lab=BP}
C {lab_pin.sym} 1680 -450 0 0 {name=l95 lab=LP}
C {lab_pin.sym} 1720 -450 0 0 {name=l96 lab=VDD}
T {MB1P 0.6u/0.13u: buffer 1: small equal load on LP} 1660 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 0 {name=l97 lab=BP}
C {lab_pin.sym} 1720 -270 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 1680 -300 0 0 {name=l99 lab=LP}
C {lab_pin.sym} 1720 -300 0 0 {name=l100 lab=VSS}
T {MB1N 0.3u/0.13u: buffer 1} 1660 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -450 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -480 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 1970 -420 0 0 {name=l102 lab=OUTP}
C {lab_pin.sym} 1930 -450 0 0 {name=l103 lab=BP}
C {lab_pin.sym} 1970 -450 0 0 {name=l104 lab=VDD}
T {MB2P 1u/0.13u: buffer 2: drives the SR latch and wiring} 1910 -405 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -300 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 -330 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 1970 -270 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1930 -300 0 0 {name=l107 lab=BP}
C {lab_pin.sym} 1970 -300 0 0 {name=l108 lab=VSS}
T {MB2N 0.5u/0.13u: buffer 2} 1910 -255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MB3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1720 -70 0 0 {name=l110 lab=BN}
C {lab_pin.sym} 1680 -100 0 0 {name=l111 lab=LN}
C {lab_pin.sym} 1720 -100 0 0 {name=l112 lab=VDD}
T {MB3P 0.6u/0.13u: buffer 1: small equal load on LN} 1660 -55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 50 0 0 {name=MB3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 20 0 0 {name=l113 lab=BN}
C {lab_pin.sym} 1720 80 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 1680 50 0 0 {name=l115 lab=LN}
C {lab_pin.sym} 1720 50 0 0 {name=l116 lab=VSS}
T {MB3N 0.3u/0.13u: buffer 1} 1660 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 -100 0 0 {name=MB4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -130 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1970 -70 0 0 {name=l118 lab=OUTN}
C {lab_pin.sym} 1930 -100 0 0 {name=l119 lab=BN}
C {lab_pin.sym} 1970 -100 0 0 {name=l120 lab=VDD}
T {MB4P 1u/0.13u: buffer 2: drives the SR latch and wiring} 1910 -55 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 50 0 0 {name=MB4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 20 0 0 {name=l121 lab=OUTN}
C {lab_pin.sym} 1970 80 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1930 50 0 0 {name=l123 lab=BN}
C {lab_pin.sym} 1970 50 0 0 {name=l124 lab=VSS}
T {MB4N 0.5u/0.13u: buffer 2} 1910 95 0 0 0.16 0.16 {}
