v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {lna.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -60 0 0 {name=p1 lab=a_rf_in}
C {opin.sym} 120 -60 0 0 {name=p2 lab=a_rf_out}
C {iopin.sym} 0 -100 0 0 {name=p3 lab=a_vdd}
C {iopin.sym} 50 100 0 0 {name=p4 lab=a_vss}
C {iopin.sym} -50 100 0 0 {name=p5 lab=a_vss_rf}
C {ipin.sym} -120 0 0 0 {name=p6 lab=a_iref}
C {ipin.sym} -120 30 0 0 {name=p7 lab=a_hi}
C {ipin.sym} -120 60 0 0 {name=p8 lab=a_en}
