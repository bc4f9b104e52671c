v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} 440 -700 0 0 0.4 0.4 {}
T {input pair} 1400 -700 0 0 0.4 0.4 {}
T {folded cascode} 1960 -700 0 0 0.4 0.4 {}
T {booster} 2600 -700 0 0 0.4 0.4 {}
N -40 -640 360 -640 {lab=vdd}
N 360 -640 600 -640 {lab=vdd}
N 600 -640 840 -640 {lab=vdd}
N 840 -640 1080 -640 {lab=vdd}
N 1080 -640 1490 -640 {lab=vdd}
N 1490 -640 1880 -640 {lab=vdd}
N 1880 -640 2220 -640 {lab=vdd}
N 2220 -640 2650 -640 {lab=vdd}
N -40 0 120 0 {lab=vss}
N 120 0 360 0 {lab=vss}
N 360 0 600 0 {lab=vss}
N 600 0 840 0 {lab=vss}
N 840 0 1080 0 {lab=vss}
N 1080 0 1880 0 {lab=vss}
N 1880 0 2220 0 {lab=vss}
N 2220 0 2500 0 {lab=vss}
N 2500 0 2800 0 {lab=vss}
N 120 -90 120 0 {lab=vss}
N 120 -170 120 -120 {lab=ibias}
N 60 -170 120 -170 {lab=ibias}
N 60 -170 60 -90 {lab=ibias}
N 60 -90 80 -90 {lab=ibias}
N 0 -170 60 -170 {lab=ibias}
N 360 -640 360 -560 {lab=vdd}
N 360 -530 360 -490 {lab=vbp}
N 300 -490 360 -490 {lab=vbp}
N 300 -560 300 -490 {lab=vbp}
N 300 -560 320 -560 {lab=vbp}
N 360 -490 360 -300 {lab=vbp}
N 360 -300 360 -120 {lab=vbp}
N 360 -300 400 -300 {lab=vbp}
N 360 -90 360 0 {lab=vss}
N 300 -90 320 -90 {lab=ibias}
N 600 -640 600 -560 {lab=vdd}
N 600 -530 600 -490 {lab=vbpc}
N 540 -490 600 -490 {lab=vbpc}
N 540 -560 540 -490 {lab=vbpc}
N 540 -560 560 -560 {lab=vbpc}
N 600 -490 600 -300 {lab=vbpc}
N 600 -300 600 -120 {lab=vbpc}
N 600 -300 640 -300 {lab=vbpc}
N 600 -90 600 0 {lab=vss}
N 540 -90 560 -90 {lab=ibias}
N 840 -640 840 -560 {lab=vdd}
N 780 -560 800 -560 {lab=vbp}
N 840 -530 840 -260 {lab=vbnc}
N 840 -260 840 -170 {lab=vbnc}
N 840 -170 840 -120 {lab=vbnc}
N 780 -170 840 -170 {lab=vbnc}
N 780 -170 780 -90 {lab=vbnc}
N 780 -90 800 -90 {lab=vbnc}
N 840 -260 960 -260 {lab=vbnc}
N 840 -90 840 0 {lab=vss}
N 1220 -380 1300 -380 {lab=vinp}
N 1490 -640 1490 -520 {lab=vdd}
N 1430 -520 1450 -520 {lab=vbp}
N 1490 -490 1490 -440 {lab=tail}
N 1340 -440 1490 -440 {lab=tail}
N 1490 -440 1640 -440 {lab=tail}
N 1340 -440 1340 -410 {lab=tail}
N 1640 -440 1640 -410 {lab=tail}
N 1340 -380 1640 -380 {lab=vdd}
N 1680 -380 1700 -380 {lab=vinn}
N 1340 -350 1340 -170 {lab=fa}
N 1340 -170 1880 -170 {lab=fa}
N 1640 -350 1640 -300 {lab=fb}
N 1880 -640 1880 -560 {lab=vdd}
N 1880 -530 1880 -500 {lab=pa}
N 1880 -500 1880 -470 {lab=pa}
N 1880 -500 1910 -500 {lab=pa}
N 1780 -440 1880 -440 {lab=vdd}
N 1880 -410 1880 -350 {lab=na}
N 1880 -350 1880 -290 {lab=na}
N 1880 -350 1920 -350 {lab=na}
N 1780 -260 1880 -260 {lab=vss}
N 1880 -230 1880 -170 {lab=fa}
N 1880 -170 1880 -120 {lab=fa}
N 1880 -90 1880 0 {lab=vss}
N 1920 -560 2180 -560 {lab=na}
N 1920 -440 2180 -440 {lab=vbpc}
N 1920 -260 1940 -260 {lab=vbnc}
N 1920 -90 2180 -90 {lab=ibias}
N 2220 -640 2220 -560 {lab=vdd}
N 2220 -530 2220 -500 {lab=pb}
N 2220 -500 2220 -470 {lab=pb}
N 2190 -500 2220 -500 {lab=pb}
N 2220 -440 2320 -440 {lab=vdd}
N 2220 -410 2220 -350 {lab=vout}
N 2220 -350 2220 -290 {lab=vout}
N 2220 -350 2300 -350 {lab=vout}
N 2120 -260 2220 -260 {lab=vss}
N 2220 -230 2220 -170 {lab=fb}
N 2220 -170 2220 -120 {lab=fb}
N 2220 -170 2260 -170 {lab=fb}
N 2220 -90 2220 0 {lab=vss}
N 2260 -260 2500 -260 {lab=vboost}
N 2650 -640 2650 -560 {lab=vdd}
N 2590 -560 2610 -560 {lab=vbp}
N 2650 -530 2650 -480 {lab=btail}
N 2500 -480 2650 -480 {lab=btail}
N 2650 -480 2800 -480 {lab=btail}
N 2500 -480 2500 -430 {lab=btail}
N 2800 -480 2800 -430 {lab=btail}
N 2500 -400 2800 -400 {lab=vdd}
N 2440 -400 2460 -400 {lab=fb}
N 2500 -370 2500 -260 {lab=vboost}
N 2500 -260 2500 -180 {lab=vboost}
N 2840 -400 2860 -400 {lab=fa}
N 2800 -370 2800 -220 {lab=bd}
N 2800 -220 2800 -180 {lab=bd}
N 2700 -220 2800 -220 {lab=bd}
N 2700 -220 2700 -150 {lab=bd}
N 2540 -150 2700 -150 {lab=bd}
N 2700 -150 2760 -150 {lab=bd}
N 2500 -150 2500 0 {lab=vss}
N 2800 -150 2800 0 {lab=vss}
C {iopin.sym} -40 -640 0 1 {name=p1 lab=vdd}
C {iopin.sym} -40 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -170 0 0 {name=p3 lab=ibias}
C {ipin.sym} 1220 -380 0 0 {name=p4 lab=vinp}
C {ipin.sym} 1220 -330 0 0 {name=p5 lab=vinn}
C {opin.sym} 2300 -350 0 0 {name=p6 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -380 0 0 {name=M1
w=228.14u
l=0.45u
ng=22
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -380 0 1 {name=M2
w=228.14u
l=0.45u
ng=22
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1470 -520 0 0 {name=M3
w=129.48u
l=1u
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -90 0 1 {name=M4
w=371.85u
l=0.9u
ng=37
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -90 0 0 {name=M5
w=371.85u
l=0.9u
ng=37
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -260 0 1 {name=M6
w=126.23u
l=0.45u
ng=13
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -260 0 1 {name=M7
w=126.23u
l=0.45u
ng=13
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -560 0 1 {name=M8
w=108.24u
l=0.9u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -560 0 0 {name=M9
w=108.24u
l=0.9u
ng=11
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -440 0 1 {name=M10
w=86.13u
l=0.9u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -440 0 0 {name=M11
w=86.13u
l=0.9u
ng=9
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2630 -560 0 0 {name=M12
w=25u
l=1u
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -400 0 0 {name=M13
w=40u
l=0.8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -400 0 1 {name=M14
w=40u
l=0.8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 -150 0 0 {name=M15
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -150 0 1 {name=M16
w=2u
l=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -90 0 0 {name=M17
w=24u
l=0.9u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 -90 0 0 {name=M18
w=9.6u
l=0.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -560 0 0 {name=M19
w=5u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -90 0 0 {name=M20
w=10u
l=0.9u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -560 0 0 {name=M21
w=1.2u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -560 0 0 {name=M22
w=5u
l=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -90 0 0 {name=M23
w=0.8u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 -300 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 -90 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 640 -300 0 1 {name=l3 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 -90 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 -560 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 960 -260 0 0 {name=l6 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1430 -520 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 1420 -440 0 0 {name=l13 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1490 -380 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -380 0 1 {name=l15 sig_type=std_logic lab=vinn}
C {lab_wire.sym} 1760 -170 0 0 {name=l16 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1640 -300 0 1 {name=l17 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1910 -500 0 1 {name=l18 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1780 -440 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -350 0 1 {name=l20 sig_type=std_logic lab=na}
C {lab_pin.sym} 1780 -260 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2050 -560 0 0 {name=l22 sig_type=std_logic lab=na}
C {lab_wire.sym} 2050 -440 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1940 -260 0 1 {name=l24 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} 2050 -90 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2190 -500 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2320 -440 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 -170 0 1 {name=l29 sig_type=std_logic lab=fb}
C {lab_wire.sym} 2400 -260 0 0 {name=l30 sig_type=std_logic lab=vboost}
C {lab_pin.sym} 2590 -560 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 2580 -480 0 0 {name=l32 sig_type=std_logic lab=btail}
C {lab_wire.sym} 2650 -400 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 -400 0 0 {name=l34 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2860 -400 0 1 {name=l35 sig_type=std_logic lab=fa}
C {lab_wire.sym} 2750 -220 0 0 {name=l36 sig_type=std_logic lab=bd}
