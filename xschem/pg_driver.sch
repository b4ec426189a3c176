v {xschem version=3.4.7 file_version=1.2
* W, L and nf of every device are written by denimslope::schematic::apply_sizes
* (make schematic) from sizes/shuntldo.tcl. Edit the drawing here and the sizes there.
}
G {}
K {}
V {}
S {}
E {}
T {pg_driver, PG driver of the LDO half, all 5 V devices

VIN     in    supply, 1.36 V to 2.1 V
VSS     in    ground
GATE    in    gate of MN, driven by the error amplifier
PG      out   gate of the pass device
IBIAS   in    5 uA bias current, sunk by MBIASN

W, L and nf come from sizes/shuntldo.tcl through make schematic.} -80 -640 0 0 0.3 0.3 {}
N -80 -380 420 -380 {}
N 420 -380 660 -380 {}
N 660 -380 900 -380 {}
N -80 60 180 60 {}
N 180 60 420 60 {}
N 420 60 660 60 {}
N 660 60 900 60 {}
N -80 -120 120 -120 {}
N 120 -120 180 -120 {}
N 180 -120 180 -100 {}
N 120 -120 120 -70 {}
N 120 -70 140 -70 {}
N 180 -70 220 -70 {}
N 180 -40 180 60 {}
N 320 -70 380 -70 {}
N 420 -70 460 -70 {}
N 420 -40 420 60 {}
N 420 -270 420 -100 {}
N 420 -380 420 -350 {}
N 420 -320 460 -320 {}
N 380 -320 380 -270 {}
N 380 -270 420 -270 {}
N 420 -290 420 -270 {}
N 660 -380 660 -350 {}
N 660 -320 700 -320 {}
N 580 -320 620 -320 {}
N 660 -290 660 -120 {}
N 660 -120 660 -100 {}
N 540 -120 600 -120 {}
N 600 -120 660 -120 {}
N 600 -120 600 -70 {}
N 600 -70 620 -70 {}
N 660 -70 700 -70 {}
N 660 -40 660 60 {}
N 900 -380 900 -350 {}
N 900 -320 940 -320 {}
N 820 -320 860 -320 {}
N 900 -290 900 -170 {}
N 900 -170 900 -100 {}
N 900 -170 980 -170 {}
N 820 -70 860 -70 {}
N 900 -70 940 -70 {}
N 900 -40 900 60 {}
C {devices/ipin.sym} -80 -380 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -80 60 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 540 -120 0 0 {name=p3 lab=GATE}
C {devices/opin.sym} 980 -170 0 0 {name=p4 lab=PG}
C {devices/ipin.sym} -80 -120 0 0 {name=p5 lab=IBIAS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -70 0 0 {name=MBIASN
W=20
L=2
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -70 0 0 {name=MBIASM
W=20
L=2
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -320 0 0 {name=MPDIODE
W=40
L=1
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -320 0 0 {name=MPGATE
W=120
L=1
nf=12
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -320 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -70 0 0 {name=MDIODE
W=40
L=0.5
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 -320 0 0 {name=MPULLUP
W=60
L=1
nf=6
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -320 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -70 0 0 {name=MN
W=20
L=0.5
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 940 -70 0 1 {name=l12 sig_type=std_logic lab=VSS}
