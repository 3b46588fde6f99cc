v {xschem version=3.4.7 file_version=1.2
* UluTrimRef on an integrator sheet
}
G {}
K {}
V {}
S {}
E {}
N 400 -440 400 -420 {lab=vdd_ana}
N 400 -180 400 -160 {lab=vss_ana}
N 260 -380 300 -380 {lab=ref_trim0}
N 260 -360 300 -360 {lab=ref_trim1}
N 260 -340 300 -340 {lab=ref_trim2}
N 260 -320 300 -320 {lab=ref_trim3}
N 260 -300 300 -300 {lab=ref_trim4}
N 260 -280 300 -280 {lab=ref_trim5}
N 260 -260 300 -260 {lab=ref_trim6}
N 260 -220 300 -220 {lab=ref_pd}
N 500 -300 600 -300 {lab=vref}
N 560 -300 560 -290 {lab=vref}
N 560 -230 560 -220 {lab=vss_ana}
C {ulutrimref.sym} 400 -300 0 0 {name=x1}
C {capa.sym} 560 -260 0 0 {name=C1 m=1 value=100p}
C {iopin.sym} 400 -440 0 0 {name=p1 lab=vdd_ana}
C {iopin.sym} 400 -160 0 0 {name=p2 lab=vss_ana}
C {ipin.sym} 260 -380 0 0 {name=p3 lab=ref_trim0}
C {ipin.sym} 260 -360 0 0 {name=p4 lab=ref_trim1}
C {ipin.sym} 260 -340 0 0 {name=p5 lab=ref_trim2}
C {ipin.sym} 260 -320 0 0 {name=p6 lab=ref_trim3}
C {ipin.sym} 260 -300 0 0 {name=p7 lab=ref_trim4}
C {ipin.sym} 260 -280 0 0 {name=p8 lab=ref_trim5}
C {ipin.sym} 260 -260 0 0 {name=p9 lab=ref_trim6}
C {ipin.sym} 260 -220 0 0 {name=p10 lab=ref_pd}
C {opin.sym} 600 -300 0 0 {name=p11 lab=vref}
C {lab_pin.sym} 560 -220 0 1 {name=l1 lab=vss_ana}
