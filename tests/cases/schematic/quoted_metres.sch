v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hand-written: one MOS in metres with quoted values, one other symbol} 0 -100 0 0 0.4 0.4 {}
N 0 0 100 0 {lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MA
w=2.1e-4
l="0.45u"
ng="4"
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 0 0 1 {name=p1 sig_type=std_logic lab=a}
