v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdac9: one side of the binary top-plate DAC, bits 256..1 Cu and a reduced dummy (R3-2).
Every bit is 2^k identical cap_cmim units, each its own instance (its own mismatch draw, no shared
multiplier, no large plate: cap_cmim's perimeter term would break the ratio by about 3 % at the unit).
PLUS (upper plate) is the top plate TOP; MINUS (lower plate) is the bit's bottom plate B<k>.
Cu = 4.2 x 4.2 um: 1.5 fF/um2 x 17.64 um2 + 40 aF/um x 16.8 um = 27.1 fF, sigma(Cu) = 1 %/4.2 = 0.24 %.
Ctot = 511 Cu + Cd = 13.9 pF at typ, 12.5 pF at cap_bcs; 2kT/C at 125 C is 0.03 mV rms.} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=B0}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=B1}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=B2}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=B3}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=B4}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=B5}
C {iopin.sym} -200 10 0 0 {name=p8 lab=B6}
C {iopin.sym} -200 40 0 0 {name=p9 lab=B7}
C {iopin.sym} -200 70 0 0 {name=p10 lab=B8}
C {iopin.sym} -200 100 0 0 {name=p11 lab=BD}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CB8[255:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l80 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l81 lab=B8}
T {bit 8: 256 Cu} -20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=CB7[127:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l70 lab=TOP}
C {lab_pin.sym} 120 30 0 0 {name=l71 lab=B7}
T {bit 7: 128 Cu} 100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=CB6[63:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l60 lab=TOP}
C {lab_pin.sym} 240 30 0 0 {name=l61 lab=B6}
T {bit 6: 64 Cu} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CB5[31:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l50 lab=TOP}
C {lab_pin.sym} 360 30 0 0 {name=l51 lab=B5}
T {bit 5: 32 Cu} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=CB4[15:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l40 lab=TOP}
C {lab_pin.sym} 480 30 0 0 {name=l41 lab=B4}
T {bit 4: 16 Cu} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CB3[7:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l30 lab=TOP}
C {lab_pin.sym} 600 30 0 0 {name=l31 lab=B3}
T {bit 3: 8 Cu} 580 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CB2[3:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l20 lab=TOP}
C {lab_pin.sym} 720 30 0 0 {name=l21 lab=B2}
T {bit 2: 4 Cu} 700 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CB1[1:0] model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 840 30 0 0 {name=l11 lab=B1}
T {bit 1: 2 Cu} 820 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CB0 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l00 lab=TOP}
C {lab_pin.sym} 960 30 0 0 {name=l01 lab=B0}
T {bit 0: 1 Cu} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CBD model=cap_cmim w=2.635e-6 l=2.635e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=lD0 lab=TOP}
C {lab_pin.sym} 1080 30 0 0 {name=lD1 lab=BD}
T {dummy Cd = Cu - Cp: 10.84 fF at typ, 2.635 x 2.635 um.
The top plate's parasitic Cp (switch, dummy switch, equaliser,
comparator, wiring) then completes the 512th unit: DAC steps
of 2^k Cu / 512 Cu against the sample. Cp with the extracted
comparator: 16.0 / 16.9 / 15.3 fF (typ / slow_cold / fast_hot,
from samp_gain); the side centres the gain over the corners.
Trim: Cd(typ) = 10.84 fF - dCp(typ), the side s
from 1.5 s^2 + 0.16 s = Cd (fF, um).} 1060 50 0 0 0.2 0.2 {}
T {Estimated wire loads to the substrate (kit's cparasitic, scaled by the corner's cap_cpara).
Array about 24 x 22 units at 5.6 um pitch, 135 x 125 um.
Top plate: one TopMetal1 trunk of about 150 um across the array to the sampler and comparator,
about 0.03 fF/um to substrate plus the spine's fringe: 6 fF. Units' top plates sit over their own
bottom plates, which are driven, so that coupling is part of Cu and not of Cp.
Bottom plates: Metal5 plate to substrate about 0.02 fF/um2 x 17.6 um2 = 0.35 fF a unit,
plus about 0.1 fF a unit of Metal4 strap; bit k: 0.45 fF x 2^k + 2 fF of route to its driver.} 0 120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 340 0 0 {name=CWTOP model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=lw0 lab=TOP}
C {lab_pin.sym} 0 370 0 0 {name=lw1 lab=0}
C {sg13g2_pr/cap_cpara.sym} 120 340 0 0 {name=CW8 model=cparasitic C=117f spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=lw80 lab=B8}
C {lab_pin.sym} 120 370 0 0 {name=lw81 lab=0}
C {sg13g2_pr/cap_cpara.sym} 240 340 0 0 {name=CW7 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 240 310 0 0 {name=lw70 lab=B7}
C {lab_pin.sym} 240 370 0 0 {name=lw71 lab=0}
C {sg13g2_pr/cap_cpara.sym} 360 340 0 0 {name=CW6 model=cparasitic C=31f spiceprefix=X}
C {lab_pin.sym} 360 310 0 0 {name=lw60 lab=B6}
C {lab_pin.sym} 360 370 0 0 {name=lw61 lab=0}
C {sg13g2_pr/cap_cpara.sym} 480 340 0 0 {name=CW5 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 480 310 0 0 {name=lw50 lab=B5}
C {lab_pin.sym} 480 370 0 0 {name=lw51 lab=0}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=CW4 model=cparasitic C=9f spiceprefix=X}
C {lab_pin.sym} 600 310 0 0 {name=lw40 lab=B4}
C {lab_pin.sym} 600 370 0 0 {name=lw41 lab=0}
C {sg13g2_pr/cap_cpara.sym} 720 340 0 0 {name=CW3 model=cparasitic C=5.6f spiceprefix=X}
C {lab_pin.sym} 720 310 0 0 {name=lw30 lab=B3}
C {lab_pin.sym} 720 370 0 0 {name=lw31 lab=0}
C {sg13g2_pr/cap_cpara.sym} 840 340 0 0 {name=CW2 model=cparasitic C=3.8f spiceprefix=X}
C {lab_pin.sym} 840 310 0 0 {name=lw20 lab=B2}
C {lab_pin.sym} 840 370 0 0 {name=lw21 lab=0}
C {sg13g2_pr/cap_cpara.sym} 960 340 0 0 {name=CW1 model=cparasitic C=2.9f spiceprefix=X}
C {lab_pin.sym} 960 310 0 0 {name=lw10 lab=B1}
C {lab_pin.sym} 960 370 0 0 {name=lw11 lab=0}
C {sg13g2_pr/cap_cpara.sym} 1080 340 0 0 {name=CW0 model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1080 310 0 0 {name=lw00 lab=B0}
C {lab_pin.sym} 1080 370 0 0 {name=lw01 lab=0}
C {sg13g2_pr/cap_cpara.sym} 1200 340 0 0 {name=CWD model=cparasitic C=2.5f spiceprefix=X}
C {lab_pin.sym} 1200 310 0 0 {name=lwD0 lab=BD}
C {lab_pin.sym} 1200 370 0 0 {name=lwD1 lab=0}
