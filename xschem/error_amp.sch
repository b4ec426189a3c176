v {xschem version=3.4.7 file_version=1.2
* W, L and nf of every device are written by denimslope::schematic::apply_sizes
* (make schematic) from sizes/shuntldo.tcl. Edit the drawing here and the sizes there.
}
G {}
K {}
V {}
S {}
E {}
T {error_amp, error amplifier A1 of the Shunt-LDO

VIN     in    supply, 1.36 V to 2.1 V
VSS     in    ground
VREF    in    inverting input, 0.9 V
FB      in    non-inverting input, 0.9 V in regulation
PG      out   gate of the pass device, 5.3 pF
IBIAS   in    5 uA bias current, sunk by MBIAS

W, L and nf come from sizes/shuntldo.tcl through make schematic.} -80 -640 0 0 0.3 0.3 {}
N -80 -380 180 -380 {}
N 180 -380 420 -380 {}
N 420 -380 620 -380 {}
N 620 -380 860 -380 {}
N 860 -380 1120 -380 {}
N -80 60 20 60 {}
N 20 60 180 60 {}
N 180 60 520 60 {}
N 520 60 860 60 {}
N 860 60 1120 60 {}
N 180 -380 180 -350 {}
N 180 -320 220 -320 {}
N 140 -320 140 -270 {}
N 140 -270 180 -270 {}
N 180 -290 180 -270 {}
N 180 -270 180 -250 {}
N 180 -220 220 -220 {}
N 140 -220 140 -170 {}
N 140 -170 180 -170 {}
N 180 -190 180 -170 {}
N 180 -170 180 -100 {}
N 180 -70 220 -70 {}
N 180 -40 180 60 {}
N -20 -70 20 -70 {}
N 20 -40 20 60 {}
N 60 -70 80 -70 {}
N 80 -70 140 -70 {}
N 20 -120 20 -100 {}
N 20 -120 80 -120 {}
N 80 -120 80 -70 {}
N -80 -120 20 -120 {}
N 420 -380 420 -350 {}
N 420 -320 460 -320 {}
N 380 -320 380 -270 {}
N 380 -270 420 -270 {}
N 420 -290 420 -270 {}
N 420 -270 420 -210 {}
N 620 -380 620 -350 {}
N 580 -320 620 -320 {}
N 660 -320 660 -270 {}
N 620 -270 660 -270 {}
N 620 -290 620 -270 {}
N 620 -270 620 -210 {}
N 420 -180 460 -180 {}
N 320 -180 380 -180 {}
N 580 -180 620 -180 {}
N 660 -180 720 -180 {}
N 420 -150 420 -130 {}
N 620 -150 620 -130 {}
N 420 -130 520 -130 {}
N 520 -130 620 -130 {}
N 520 -130 520 -90 {}
N 520 -60 560 -60 {}
N 520 -30 520 60 {}
N 460 -60 480 -60 {}
N 860 -380 860 -350 {}
N 860 -320 900 -320 {}
N 660 -320 820 -320 {}
N 860 -290 860 -270 {}
N 860 -270 860 -250 {}
N 860 -270 900 -270 {}
N 860 -220 900 -220 {}
N 800 -220 820 -220 {}
N 860 -190 860 -70 {}
N 860 -70 860 -50 {}
N 820 -20 860 -20 {}
N 860 10 860 60 {}
N 900 -70 900 -20 {}
N 860 -70 900 -70 {}
N 900 -20 1080 -20 {}
N 1120 -380 1120 -350 {}
N 1120 -320 1160 -320 {}
N 1060 -320 1080 -320 {}
N 1120 -290 1120 -270 {}
N 1120 -270 1120 -250 {}
N 1120 -220 1160 -220 {}
N 1080 -270 1120 -270 {}
N 1060 -220 1080 -220 {}
N 1120 -190 1120 -170 {}
N 1120 -170 1120 -150 {}
N 1120 -170 1200 -170 {}
N 1120 -120 1160 -120 {}
N 1060 -120 1080 -120 {}
N 1120 -90 1120 -70 {}
N 1120 -70 1120 -50 {}
N 1120 -70 1160 -70 {}
N 1120 -20 1160 -20 {}
N 1120 10 1120 60 {}
C {devices/ipin.sym} -80 -380 0 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -80 60 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -320 0 0 {name=MSTACK1
W=2
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 140 -270 0 0 {name=l2 sig_type=std_logic lab=stack}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -220 0 0 {name=MSTACK2
W=2
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l3 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 140 -170 0 0 {name=l4 sig_type=std_logic lab=casp}
C {sky130_fd_pr/nfet_01v8.sym} 160 -70 0 0 {name=MSINK
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -70 0 1 {name=MBIAS
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -70 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -80 -120 0 0 {name=p3 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -320 0 0 {name=MLOAD1
W=8
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l7 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l8 sig_type=std_logic lab=load1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -320 0 1 {name=MLOAD2
W=8
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l10 sig_type=std_logic lab=load2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MFB
W=40
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 -180 0 0 {name=p4 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} 640 -180 0 1 {name=MREF
W=40
L=1
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -180 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 720 -180 0 1 {name=p5 lab=VREF}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l13 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=MTAIL
W=26
L=2
nf=13
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -60 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -320 0 0 {name=MMIRROR
W=8
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l17 sig_type=std_logic lab=mirrorcas}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -220 0 0 {name=MCASMIRROR
W=8
L=0.75
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l18 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 800 -220 0 0 {name=l19 sig_type=std_logic lab=casp}
C {sky130_fd_pr/nfet_01v8.sym} 880 -20 0 1 {name=MNDIODE
W=4
L=0.75
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -320 0 0 {name=MPULLUP
W=32
L=0.75
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l22 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l23 sig_type=std_logic lab=load1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -220 0 0 {name=MCASP
W=32
L=0.75
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -220 0 1 {name=l24 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l25 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l26 sig_type=std_logic lab=casp}
C {devices/opin.sym} 1200 -170 0 0 {name=p6 lab=PG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -120 0 0 {name=MCASN
W=40
L=0.5
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l28 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l29 sig_type=std_logic lab=pulldown}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=MPULLDOWN
W=16
L=0.75
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -20 0 1 {name=l30 sig_type=std_logic lab=VSS}
