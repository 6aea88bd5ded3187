v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {../../cells/rx_channel.sym} 0 0 0 0 {name=x1}
C {ipin.sym} -120 -40 0 0 {name=p1 lab=pd}
C {ipin.sym} -120 40 0 0 {name=p2 lab=gain}
C {opin.sym} 120 -40 0 0 {name=p3 lab=out_p}
C {opin.sym} 120 40 0 0 {name=p4 lab=out_n}
C {iopin.sym} 0 -100 3 0 {name=p5 lab=supply}
C {iopin.sym} 0 100 1 0 {name=p6 lab=ground}
