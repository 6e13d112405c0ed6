v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, 6.7 ua sourced in by the bias block;
w 8 l 2 keeps its 1/f noise out of the enc} -40 -330 0 0 0.2 0.2 {}
T {cd, two plates equal to the feedback's extracted cf
(0.916 pf at tt), bottom plates on out} 360 -330 0 0 0.2 0.2 {}
T {rpz, two devices equal to rf on vrf with their wells at vdd,
so rpz cd = rf cf and the tail of out cancels at any amplitude} 360 -730 0 0 0.2 0.2 {}
T {cs, four 22.4 um plates, cd / cs = 0.45,
so v1 moves 0.27 v at full scale} 860 -330 0 0 0.2 0.2 {}
T {rs, 210 kohm, rs cs = 0.85 us, so that ro co and the corners
keep the peak within 0.7 to 1.4 us} 860 -780 0 0 0.2 0.2 {}
T {a1, nmos lvt pair with a pmos mirror; a pmos pair left the tail 0.09 v at ss_cold,
where vdd - vcm is 0.8 v. pair w 40 l 1 at 15 ua a side for its 1/f noise, which reaches
shaped at the gain of a2. 30 ua tail and 60 ua output stage, 0.1 ma in all, for v1's
swing of about 0.3 v either side of vcm at full scale.
miller 2.5 pf with 4.9 kohm: 75 deg or more in the shaper loop at every corner} 1660 -390 0 0 0.2 0.2 {}
T {r2i, r2f / r2i = 6.3 puts shaped near 1 mv/fc at tt} 3260 -310 0 0 0.2 0.2 {}
T {r2f, 233 kohm in six segments, r2f c2f = rs cs} 3260 -910 0 0 0.2 0.2 {}
T {c2f, four plates equal to cd's;
one plate would double the kT/C of r2i and r2f} 3660 -330 0 0 0.2 0.2 {}
T {a2, the same amplifier; its 60 ua sink takes v2 from vcm down towards 0.2 v
(code 15 at ss_cold) with 0.2 pf of gate load on shaped} 4260 -330 0 0 0.2 0.2 {}
T {ro co, 100 ns low-pass outside a2's loop. a2's output noise runs flat to its
crossover near 15 mhz, and without this pole it set most of the enc at shaped} 5860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MB0
L=2
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=CDA model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -200 0 0 {name=CDB model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MRPZA
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -600 0 0 {name=MRPZB
L=2
W=2
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -200 0 0 {name=CSA model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -200 0 0 {name=CSB model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CSC model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -200 0 0 {name=CSD model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -650 0 0 {name=RS1
L=51.7
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 -650 0 0 {name=RS2
L=51.7
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -650 0 0 {name=RS3
L=51.7
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 -650 0 0 {name=RS4
L=51.7
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -200 0 0 {name=M11
L=1
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -200 0 0 {name=M12
L=1
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -200 0 0 {name=M13
L=2
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 -200 0 0 {name=M14
L=2
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=M15
L=2
W=36
nf=9
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M16
L=2
W=32
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1850 0 0 0 {name=M17
L=2
W=72
nf=18
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RZ1
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2150 0 0 0 {name=CC1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -200 0 0 {name=R2I
L=36.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -800 0 0 {name=R2F1
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3450 -800 0 0 {name=R2F2
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3600 -800 0 0 {name=R2F3
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3750 -800 0 0 {name=R2F4
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 -800 0 0 {name=R2F5
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 -600 0 0 {name=R2F6
L=38.1
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -200 0 0 {name=C2FA model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3850 -200 0 0 {name=C2FB model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -200 0 0 {name=C2FC model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4150 -200 0 0 {name=C2FD model=cap_mim_m3_1 W=21.25 L=21.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -200 0 0 {name=M21
L=1
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4450 -200 0 0 {name=M22
L=1
W=40
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -200 0 0 {name=M23
L=2
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4750 -200 0 0 {name=M24
L=2
W=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -200 0 0 {name=M25
L=2
W=36
nf=9
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 0 0 0 {name=M26
L=2
W=32
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4450 0 0 0 {name=M27
L=2
W=72
nf=18
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=RZ2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4750 0 0 0 {name=CC2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 5900 -200 0 0 {name=RO
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6050 -200 0 0 {name=CO model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l5 lab=VG}
C {devices/lab_pin.sym} 400 -170 0 1 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 550 -230 0 1 {name=l7 lab=VG}
C {devices/lab_pin.sym} 550 -170 0 1 {name=l8 lab=OUT}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l9 lab=VG}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l10 lab=VRF}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 570 -630 0 1 {name=l13 lab=VG}
C {devices/lab_pin.sym} 530 -600 0 0 {name=l14 lab=VRF}
C {devices/lab_pin.sym} 570 -570 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 570 -600 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 900 -230 0 1 {name=l17 lab=VG}
C {devices/lab_pin.sym} 900 -170 0 1 {name=l18 lab=V1}
C {devices/lab_pin.sym} 1050 -230 0 1 {name=l19 lab=VG}
C {devices/lab_pin.sym} 1050 -170 0 1 {name=l20 lab=V1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l21 lab=VG}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l22 lab=V1}
C {devices/lab_pin.sym} 1350 -230 0 1 {name=l23 lab=VG}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l24 lab=V1}
C {devices/lab_pin.sym} 900 -680 0 1 {name=l25 lab=VG}
C {devices/lab_pin.sym} 900 -620 0 1 {name=l26 lab=RS1}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1050 -680 0 1 {name=l28 lab=RS1}
C {devices/lab_pin.sym} 1050 -620 0 1 {name=l29 lab=RS2}
C {devices/lab_pin.sym} 1030 -650 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1200 -680 0 1 {name=l31 lab=RS2}
C {devices/lab_pin.sym} 1200 -620 0 1 {name=l32 lab=RS3}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1350 -680 0 1 {name=l34 lab=RS3}
C {devices/lab_pin.sym} 1350 -620 0 1 {name=l35 lab=V1}
C {devices/lab_pin.sym} 1330 -650 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l37 lab=X1}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l38 lab=VG}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l39 lab=T1}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1870 -230 0 1 {name=l41 lab=Y1}
C {devices/lab_pin.sym} 1830 -200 0 0 {name=l42 lab=VCM}
C {devices/lab_pin.sym} 1870 -170 0 1 {name=l43 lab=T1}
C {devices/lab_pin.sym} 1870 -200 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l46 lab=X1}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l47 lab=X1}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 2170 -230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2130 -200 0 0 {name=l50 lab=X1}
C {devices/lab_pin.sym} 2170 -170 0 1 {name=l51 lab=Y1}
C {devices/lab_pin.sym} 2170 -200 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l53 lab=T1}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l58 lab=Y1}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l59 lab=V1}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 1870 -30 0 1 {name=l61 lab=V1}
C {devices/lab_pin.sym} 1830 0 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 1870 30 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1870 0 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l65 lab=Y1}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l66 lab=Z1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l68 lab=Z1}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l69 lab=V1}
C {devices/lab_pin.sym} 3300 -230 0 1 {name=l70 lab=V1}
C {devices/lab_pin.sym} 3300 -170 0 1 {name=l71 lab=VI}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 3300 -830 0 1 {name=l73 lab=VI}
C {devices/lab_pin.sym} 3300 -770 0 1 {name=l74 lab=RF1}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 3450 -830 0 1 {name=l76 lab=RF1}
C {devices/lab_pin.sym} 3450 -770 0 1 {name=l77 lab=RF2}
C {devices/lab_pin.sym} 3430 -800 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 3600 -830 0 1 {name=l79 lab=RF2}
C {devices/lab_pin.sym} 3600 -770 0 1 {name=l80 lab=RF3}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 3750 -830 0 1 {name=l82 lab=RF3}
C {devices/lab_pin.sym} 3750 -770 0 1 {name=l83 lab=RF4}
C {devices/lab_pin.sym} 3730 -800 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 3900 -830 0 1 {name=l85 lab=RF4}
C {devices/lab_pin.sym} 3900 -770 0 1 {name=l86 lab=RF5}
C {devices/lab_pin.sym} 3880 -800 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l88 lab=RF5}
C {devices/lab_pin.sym} 3300 -570 0 1 {name=l89 lab=V2}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 3700 -230 0 1 {name=l91 lab=VI}
C {devices/lab_pin.sym} 3700 -170 0 1 {name=l92 lab=V2}
C {devices/lab_pin.sym} 3850 -230 0 1 {name=l93 lab=VI}
C {devices/lab_pin.sym} 3850 -170 0 1 {name=l94 lab=V2}
C {devices/lab_pin.sym} 4000 -230 0 1 {name=l95 lab=VI}
C {devices/lab_pin.sym} 4000 -170 0 1 {name=l96 lab=V2}
C {devices/lab_pin.sym} 4150 -230 0 1 {name=l97 lab=VI}
C {devices/lab_pin.sym} 4150 -170 0 1 {name=l98 lab=V2}
C {devices/lab_pin.sym} 4320 -230 0 1 {name=l99 lab=X2}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l100 lab=VI}
C {devices/lab_pin.sym} 4320 -170 0 1 {name=l101 lab=T2}
C {devices/lab_pin.sym} 4320 -200 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 4470 -230 0 1 {name=l103 lab=Y2}
C {devices/lab_pin.sym} 4430 -200 0 0 {name=l104 lab=VCM}
C {devices/lab_pin.sym} 4470 -170 0 1 {name=l105 lab=T2}
C {devices/lab_pin.sym} 4470 -200 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l108 lab=X2}
C {devices/lab_pin.sym} 4620 -170 0 1 {name=l109 lab=X2}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 4770 -230 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 4730 -200 0 0 {name=l112 lab=X2}
C {devices/lab_pin.sym} 4770 -170 0 1 {name=l113 lab=Y2}
C {devices/lab_pin.sym} 4770 -200 0 1 {name=l114 lab=VDD}
C {devices/lab_pin.sym} 4920 -230 0 1 {name=l115 lab=T2}
C {devices/lab_pin.sym} 4880 -200 0 0 {name=l116 lab=IBIAS}
C {devices/lab_pin.sym} 4920 -170 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 4920 -200 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 4320 -30 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 4280 0 0 0 {name=l120 lab=Y2}
C {devices/lab_pin.sym} 4320 30 0 1 {name=l121 lab=V2}
C {devices/lab_pin.sym} 4320 0 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 4470 -30 0 1 {name=l123 lab=V2}
C {devices/lab_pin.sym} 4430 0 0 0 {name=l124 lab=IBIAS}
C {devices/lab_pin.sym} 4470 30 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 4470 0 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 4600 -30 0 1 {name=l127 lab=Y2}
C {devices/lab_pin.sym} 4600 30 0 1 {name=l128 lab=Z2}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 4750 -30 0 1 {name=l130 lab=Z2}
C {devices/lab_pin.sym} 4750 30 0 1 {name=l131 lab=V2}
C {devices/lab_pin.sym} 5900 -230 0 1 {name=l132 lab=V2}
C {devices/lab_pin.sym} 5900 -170 0 1 {name=l133 lab=SHAPED}
C {devices/lab_pin.sym} 5880 -200 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 6050 -230 0 1 {name=l135 lab=SHAPED}
C {devices/lab_pin.sym} 6050 -170 0 1 {name=l136 lab=VSS}
C {devices/iopin.sym} -300 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -360 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -320 0 1 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -300 -280 0 1 {name=p4 lab=VCM}
C {devices/ipin.sym} -300 -240 0 1 {name=p5 lab=VRF}
C {devices/ipin.sym} -300 -200 0 1 {name=p6 lab=OUT}
C {devices/opin.sym} -300 -160 0 0 {name=p7 lab=SHAPED}
