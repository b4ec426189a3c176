* LDO half around the error amplifier

* The pass device, the divider, the slow-rolloff network and the minimum
* pass current around error_amp, all kit devices. A deck places xdut and
* the PG driver xdriver, and joins FB to the divider node "divided",
* directly or through a probe.
* Section "The network" of the guide "LDO loop study" derives the first
* Rs and Cs from equation 2.1 at the middle of the C_L range, and section
* "PG driver" gives the present ones, chosen with the driver.

* Network sizes: Rs of 0.5 kOhm and Cs of 5.5 pF at tt
.param rs_length = 1.54
.param cs_side = 52

* Units of the minimum pass current's mirror, 5 uA each
.param sink_units = 40

* Pass device, 150 fingers of 50 um
* m multiplies the kit's own device, which ngspice keeps. The diffusion
* areas and perimeters are those that xschem writes for the kit's symbol,
* and mult, as xschem writes it beside m, scales the kit's mismatch.
XMP vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult=150 m=150

* Divider of four equal 30k units, one over three
* Equal units see equal voltages, so the poly's voltage coefficient leaves
* the ratio at 1:3.
XR1 vout divided 0 sky130_fd_pr__res_high_po_0p35 L=29.1
XR2 divided lower1 0 sky130_fd_pr__res_high_po_0p35 L=29.1
XR3 lower1 lower2 0 sky130_fd_pr__res_high_po_0p35 L=29.1
XR4 lower2 0 0 sky130_fd_pr__res_high_po_0p35 L=29.1

* Replica of one finger of the pass device into Rs
XMC cs pg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
XRS cs cs_bottom 0 sky130_fd_pr__res_high_po_1p41 L={rs_length}

* Diode follower that holds the bottom of Rs
XMF 0 0 cs_bottom cs_bottom sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult=1 m=1

* Coupling capacitor into the divider node
XCS cs divided sky130_fd_pr__cap_mim_m3_1 W={cs_side} L={cs_side}

* Minimum pass current, 200 uA sunk from VOUT
* A mirror of sink_units units from a 5 uA bias, all 5 V devices, since VOUT
* follows VIN while the regulator starts. The bias source is ideal until
* the bias cell exists.
Isinkbias vin sinkbias 5u
XMSINKDIODE sinkbias sinkbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult=1 m=1
XMSINK vout sinkbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
+ mult={sink_units} m={sink_units}
