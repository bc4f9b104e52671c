v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cs, 18 units} 40 -720 0 0 0.4 0.4 {}
T {Cf, 6 units} 800 -720 0 0 0.4 0.4 {}
T {switches} 80 -300 0 0 0.4 0.4 {}
T {reset clock} 1260 -300 0 0 0.4 0.4 {}
T {ota} 1360 -560 0 0 0.4 0.4 {}
N 40 -630 1000 -630 {lab=sum}
N 40 -570 720 -570 {lab=ns}
N 800 -570 1000 -570 {lab=nf}
N 1320 -200 1320 -170 {lab=p2b}
C {iopin.sym} -200 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -660 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 -620 0 0 {name=p3 lab=vin}
C {ipin.sym} -200 -580 0 0 {name=p4 lab=vdac}
C {ipin.sym} -200 -540 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=ibias}
C {ipin.sym} -200 -460 0 0 {name=p7 lab=p1}
C {ipin.sym} -200 -420 0 0 {name=p8 lab=p1e}
C {ipin.sym} -200 -380 0 0 {name=p9 lab=p2}
C {opin.sym} -160 -340 0 0 {name=p10 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 40 -600 0 0 {name=Cs1 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -600 0 0 {name=Cs2 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 -600 0 0 {name=Cs3 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 -600 0 0 {name=Cs4 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=Cs5 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -600 0 0 {name=Cs6 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 280 -600 0 0 {name=Cs7 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 -600 0 0 {name=Cs8 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 360 -600 0 0 {name=Cs9 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=Cs10 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 440 -600 0 0 {name=Cs11 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 -600 0 0 {name=Cs12 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -600 0 0 {name=Cs13 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -600 0 0 {name=Cs14 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=Cs15 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 -600 0 0 {name=Cs16 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 -600 0 0 {name=Cs17 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -600 0 0 {name=Cs18 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=Cf1 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 -600 0 0 {name=Cf2 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 -600 0 0 {name=Cf3 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 -600 0 0 {name=Cf4 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 -600 0 0 {name=Cf5 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=Cf6 model=cap_cmim w=5.95u l=5.95u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 40 -570 0 0 {name=l2 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1000 -570 0 1 {name=l3 sig_type=std_logic lab=nf}
C {ota.sym} 1400 -400 0 0 {name=xota}
C {lab_pin.sym} 1400 -480 3 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -320 1 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -320 1 1 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -440 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 -360 0 0 {name=l8 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1500 -400 0 1 {name=l9 sig_type=std_logic lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=Msum
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 1 {name=l10 sig_type=std_logic lab=sum}
C {lab_pin.sym} 80 -200 0 0 {name=l11 sig_type=std_logic lab=p1e}
C {lab_pin.sym} 120 -170 0 1 {name=l12 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 120 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=Mins
w=10u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 1 {name=l14 sig_type=std_logic lab=ns}
C {lab_pin.sym} 280 -200 0 0 {name=l15 sig_type=std_logic lab=p1}
C {lab_pin.sym} 320 -170 0 1 {name=l16 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 -200 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=Minf
w=10u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l18 sig_type=std_logic lab=nf}
C {lab_pin.sym} 480 -200 0 0 {name=l19 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 -170 0 1 {name=l20 sig_type=std_logic lab=vin}
C {lab_pin.sym} 520 -200 0 1 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=Mdac
w=10u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=l22 sig_type=std_logic lab=ns}
C {lab_pin.sym} 680 -200 0 0 {name=l23 sig_type=std_logic lab=p2}
C {lab_pin.sym} 720 -170 0 1 {name=l24 sig_type=std_logic lab=vdac}
C {lab_pin.sym} 720 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=Mfb
w=10u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l26 sig_type=std_logic lab=nf}
C {lab_pin.sym} 880 -200 0 0 {name=l27 sig_type=std_logic lab=p2}
C {lab_pin.sym} 920 -170 0 1 {name=l28 sig_type=std_logic lab=vout}
C {lab_pin.sym} 920 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -200 0 0 {name=Mrst
w=10u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -230 0 1 {name=l30 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1080 -200 0 0 {name=l31 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1120 -170 0 1 {name=l32 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 -200 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -230 0 0 {name=Minvp
w=4u
l=0.45u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -260 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -230 0 0 {name=l35 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 -230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -185 0 1 {name=l37 sig_type=std_logic lab=p2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -140 0 0 {name=Minvn
w=2u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -140 0 0 {name=l38 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1320 -110 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -140 0 1 {name=l40 sig_type=std_logic lab=vss}
