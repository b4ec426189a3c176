Device operating points between the tables' grid points

* Each device is one finger of 5 um with its source and bulk at 0, as in
* the device tables, at a point whose L, VDS and VGS each lie between two
* points of the tables' grid. A PMOS takes negative gate and drain
* voltages. nfet_01v8_short is an nfet_01v8 between the short lengths
* 0.18 and 0.25 um. The op figures are the device's own values. The ac
* figures are terminal values at 1 MHz, gm and Cgg from a 1 V signal on
* the gate with the drain held, then gds and Cgd from a 1 V signal on the
* drain with the gate held.

* Hold error_amp with every pin at ground
*
* signoff runs only a deck that holds one of its cells. The cell carries no
* current here and touches none of the devices below.
xdut 0 0 0 0 0 0 error_amp

* nfet_01v8 at L = 0.6 um, |VDS| = 0.625 V, |VGS| = 0.655 V
Vg_nfet_01v8 g_nfet_01v8 0 dc 0.655 ac 1
Vd_nfet_01v8 d_nfet_01v8 0 0.625
xnfet_01v8 d_nfet_01v8 g_nfet_01v8 0 0 sky130_fd_pr__nfet_01v8 L=0.6 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pfet_01v8 at L = 1.25 um, |VDS| = 0.425 V, |VGS| = 0.905 V
Vg_pfet_01v8 g_pfet_01v8 0 dc -0.905 ac 1
Vd_pfet_01v8 d_pfet_01v8 0 -0.425
xpfet_01v8 d_pfet_01v8 g_pfet_01v8 0 0 sky130_fd_pr__pfet_01v8 L=1.25 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* nfet_01v8_lvt at L = 0.42 um, |VDS| = 0.325 V, |VGS| = 0.505 V
Vg_nfet_01v8_lvt g_nfet_01v8_lvt 0 dc 0.505 ac 1
Vd_nfet_01v8_lvt d_nfet_01v8_lvt 0 0.325
xnfet_01v8_lvt d_nfet_01v8_lvt g_nfet_01v8_lvt 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.42 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pfet_01v8_lvt at L = 0.85 um, |VDS| = 0.275 V, |VGS| = 0.615 V
Vg_pfet_01v8_lvt g_pfet_01v8_lvt 0 dc -0.615 ac 1
Vd_pfet_01v8_lvt d_pfet_01v8_lvt 0 -0.275
xpfet_01v8_lvt d_pfet_01v8_lvt g_pfet_01v8_lvt 0 0 sky130_fd_pr__pfet_01v8_lvt L=0.85 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* nfet_g5v0d10v5 at L = 2.5 um, |VDS| = 1.225 V, |VGS| = 1.0125 V
Vg_nfet_g5v0d10v5 g_nfet_g5v0d10v5 0 dc 1.0125 ac 1
Vd_nfet_g5v0d10v5 d_nfet_g5v0d10v5 0 1.225
xnfet_g5v0d10v5 d_nfet_g5v0d10v5 g_nfet_g5v0d10v5 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pfet_g5v0d10v5 at L = 0.55 um, |VDS| = 0.175 V, |VGS| = 1.2375 V
Vg_pfet_g5v0d10v5 g_pfet_g5v0d10v5 0 dc -1.2375 ac 1
Vd_pfet_g5v0d10v5 d_pfet_g5v0d10v5 0 -0.175
xpfet_g5v0d10v5 d_pfet_g5v0d10v5 g_pfet_g5v0d10v5 0 0 sky130_fd_pr__pfet_g5v0d10v5 L=0.55 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* nfet_01v8_short at L = 0.2 um, |VDS| = 0.625 V, |VGS| = 0.705 V
Vg_nfet_01v8_short g_nfet_01v8_short 0 dc 0.705 ac 1
Vd_nfet_01v8_short d_nfet_01v8_short 0 0.625
xnfet_01v8_short d_nfet_01v8_short g_nfet_01v8_short 0 0 sky130_fd_pr__nfet_01v8 L=0.2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* Read the operating points
op
let nfet_01v8_id = abs(i(vd_nfet_01v8))
let nfet_01v8_gm = @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[gm]
let nfet_01v8_cgg = @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgg] + @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgso] + @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgdo] + @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgbo]
let nfet_01v8_gds = @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[gds]
let nfet_01v8_cgd = @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgdo] - @m.xnfet_01v8.msky130_fd_pr__nfet_01v8[cgd]
let pfet_01v8_id = abs(i(vd_pfet_01v8))
let pfet_01v8_gm = @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[gm]
let pfet_01v8_cgg = @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgg] + @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgso] + @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgdo] + @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgbo]
let pfet_01v8_gds = @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[gds]
let pfet_01v8_cgd = @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgdo] - @m.xpfet_01v8.msky130_fd_pr__pfet_01v8[cgd]
let nfet_01v8_lvt_id = abs(i(vd_nfet_01v8_lvt))
let nfet_01v8_lvt_gm = @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[gm]
let nfet_01v8_lvt_cgg = @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgbo]
let nfet_01v8_lvt_gds = @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[gds]
let nfet_01v8_lvt_cgd = @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgdo] - @m.xnfet_01v8_lvt.msky130_fd_pr__nfet_01v8_lvt[cgd]
let pfet_01v8_lvt_id = abs(i(vd_pfet_01v8_lvt))
let pfet_01v8_lvt_gm = @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[gm]
let pfet_01v8_lvt_cgg = @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgbo]
let pfet_01v8_lvt_gds = @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[gds]
let pfet_01v8_lvt_cgd = @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgdo] - @m.xpfet_01v8_lvt.msky130_fd_pr__pfet_01v8_lvt[cgd]
let nfet_g5v0d10v5_id = abs(i(vd_nfet_g5v0d10v5))
let nfet_g5v0d10v5_gm = @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[gm]
let nfet_g5v0d10v5_cgg = @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgg] + @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgso] + @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgdo] + @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgbo]
let nfet_g5v0d10v5_gds = @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[gds]
let nfet_g5v0d10v5_cgd = @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgdo] - @m.xnfet_g5v0d10v5.msky130_fd_pr__nfet_g5v0d10v5[cgd]
let pfet_g5v0d10v5_id = abs(i(vd_pfet_g5v0d10v5))
let pfet_g5v0d10v5_gm = @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[gm]
let pfet_g5v0d10v5_cgg = @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgg] + @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgso] + @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgdo] + @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgbo]
let pfet_g5v0d10v5_gds = @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[gds]
let pfet_g5v0d10v5_cgd = @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgdo] - @m.xpfet_g5v0d10v5.msky130_fd_pr__pfet_g5v0d10v5[cgd]
let nfet_01v8_short_id = abs(i(vd_nfet_01v8_short))
let nfet_01v8_short_gm = @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[gm]
let nfet_01v8_short_cgg = @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgg] + @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgso] + @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgdo] + @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgbo]
let nfet_01v8_short_gds = @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[gds]
let nfet_01v8_short_cgd = @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgdo] - @m.xnfet_01v8_short.msky130_fd_pr__nfet_01v8[cgd]

* Print the operating-point figures
echo "nfet_01v8_id = $&nfet_01v8_id"
echo "nfet_01v8_gm = $&nfet_01v8_gm"
echo "nfet_01v8_cgg = $&nfet_01v8_cgg"
echo "nfet_01v8_gds = $&nfet_01v8_gds"
echo "nfet_01v8_cgd = $&nfet_01v8_cgd"
echo "pfet_01v8_id = $&pfet_01v8_id"
echo "pfet_01v8_gm = $&pfet_01v8_gm"
echo "pfet_01v8_cgg = $&pfet_01v8_cgg"
echo "pfet_01v8_gds = $&pfet_01v8_gds"
echo "pfet_01v8_cgd = $&pfet_01v8_cgd"
echo "nfet_01v8_lvt_id = $&nfet_01v8_lvt_id"
echo "nfet_01v8_lvt_gm = $&nfet_01v8_lvt_gm"
echo "nfet_01v8_lvt_cgg = $&nfet_01v8_lvt_cgg"
echo "nfet_01v8_lvt_gds = $&nfet_01v8_lvt_gds"
echo "nfet_01v8_lvt_cgd = $&nfet_01v8_lvt_cgd"
echo "pfet_01v8_lvt_id = $&pfet_01v8_lvt_id"
echo "pfet_01v8_lvt_gm = $&pfet_01v8_lvt_gm"
echo "pfet_01v8_lvt_cgg = $&pfet_01v8_lvt_cgg"
echo "pfet_01v8_lvt_gds = $&pfet_01v8_lvt_gds"
echo "pfet_01v8_lvt_cgd = $&pfet_01v8_lvt_cgd"
echo "nfet_g5v0d10v5_id = $&nfet_g5v0d10v5_id"
echo "nfet_g5v0d10v5_gm = $&nfet_g5v0d10v5_gm"
echo "nfet_g5v0d10v5_cgg = $&nfet_g5v0d10v5_cgg"
echo "nfet_g5v0d10v5_gds = $&nfet_g5v0d10v5_gds"
echo "nfet_g5v0d10v5_cgd = $&nfet_g5v0d10v5_cgd"
echo "pfet_g5v0d10v5_id = $&pfet_g5v0d10v5_id"
echo "pfet_g5v0d10v5_gm = $&pfet_g5v0d10v5_gm"
echo "pfet_g5v0d10v5_cgg = $&pfet_g5v0d10v5_cgg"
echo "pfet_g5v0d10v5_gds = $&pfet_g5v0d10v5_gds"
echo "pfet_g5v0d10v5_cgd = $&pfet_g5v0d10v5_cgd"
echo "nfet_01v8_short_id = $&nfet_01v8_short_id"
echo "nfet_01v8_short_gm = $&nfet_01v8_short_gm"
echo "nfet_01v8_short_cgg = $&nfet_01v8_short_cgg"
echo "nfet_01v8_short_gds = $&nfet_01v8_short_gds"
echo "nfet_01v8_short_cgd = $&nfet_01v8_short_cgd"

* Read the terminal small-signal values
ac lin 1 1meg 1meg
let nfet_01v8_gm_ac = abs(real(i(vd_nfet_01v8)))
let nfet_01v8_cgg_ac = abs(imag(i(vg_nfet_01v8))) / (2 * pi * 1e6)
let pfet_01v8_gm_ac = abs(real(i(vd_pfet_01v8)))
let pfet_01v8_cgg_ac = abs(imag(i(vg_pfet_01v8))) / (2 * pi * 1e6)
let nfet_01v8_lvt_gm_ac = abs(real(i(vd_nfet_01v8_lvt)))
let nfet_01v8_lvt_cgg_ac = abs(imag(i(vg_nfet_01v8_lvt))) / (2 * pi * 1e6)
let pfet_01v8_lvt_gm_ac = abs(real(i(vd_pfet_01v8_lvt)))
let pfet_01v8_lvt_cgg_ac = abs(imag(i(vg_pfet_01v8_lvt))) / (2 * pi * 1e6)
let nfet_g5v0d10v5_gm_ac = abs(real(i(vd_nfet_g5v0d10v5)))
let nfet_g5v0d10v5_cgg_ac = abs(imag(i(vg_nfet_g5v0d10v5))) / (2 * pi * 1e6)
let pfet_g5v0d10v5_gm_ac = abs(real(i(vd_pfet_g5v0d10v5)))
let pfet_g5v0d10v5_cgg_ac = abs(imag(i(vg_pfet_g5v0d10v5))) / (2 * pi * 1e6)

* Print the small-signal figures
echo "nfet_01v8_gm_ac = $&nfet_01v8_gm_ac"
echo "nfet_01v8_cgg_ac = $&nfet_01v8_cgg_ac"
echo "pfet_01v8_gm_ac = $&pfet_01v8_gm_ac"
echo "pfet_01v8_cgg_ac = $&pfet_01v8_cgg_ac"
echo "nfet_01v8_lvt_gm_ac = $&nfet_01v8_lvt_gm_ac"
echo "nfet_01v8_lvt_cgg_ac = $&nfet_01v8_lvt_cgg_ac"
echo "pfet_01v8_lvt_gm_ac = $&pfet_01v8_lvt_gm_ac"
echo "pfet_01v8_lvt_cgg_ac = $&pfet_01v8_lvt_cgg_ac"
echo "nfet_g5v0d10v5_gm_ac = $&nfet_g5v0d10v5_gm_ac"
echo "nfet_g5v0d10v5_cgg_ac = $&nfet_g5v0d10v5_cgg_ac"
echo "pfet_g5v0d10v5_gm_ac = $&pfet_g5v0d10v5_gm_ac"
echo "pfet_g5v0d10v5_cgg_ac = $&pfet_g5v0d10v5_cgg_ac"

* Drive the drains instead of the gates
alter @vg_nfet_01v8[acmag] = 0
alter @vd_nfet_01v8[acmag] = 1
alter @vg_pfet_01v8[acmag] = 0
alter @vd_pfet_01v8[acmag] = 1
alter @vg_nfet_01v8_lvt[acmag] = 0
alter @vd_nfet_01v8_lvt[acmag] = 1
alter @vg_pfet_01v8_lvt[acmag] = 0
alter @vd_pfet_01v8_lvt[acmag] = 1
alter @vg_nfet_g5v0d10v5[acmag] = 0
alter @vd_nfet_g5v0d10v5[acmag] = 1
alter @vg_pfet_g5v0d10v5[acmag] = 0
alter @vd_pfet_g5v0d10v5[acmag] = 1

* Read the terminal drain conductance and gate-drain capacitance
ac lin 1 1meg 1meg
let nfet_01v8_gds_ac = abs(real(i(vd_nfet_01v8)))
let nfet_01v8_cgd_ac = abs(imag(i(vg_nfet_01v8))) / (2 * pi * 1e6)
let pfet_01v8_gds_ac = abs(real(i(vd_pfet_01v8)))
let pfet_01v8_cgd_ac = abs(imag(i(vg_pfet_01v8))) / (2 * pi * 1e6)
let nfet_01v8_lvt_gds_ac = abs(real(i(vd_nfet_01v8_lvt)))
let nfet_01v8_lvt_cgd_ac = abs(imag(i(vg_nfet_01v8_lvt))) / (2 * pi * 1e6)
let pfet_01v8_lvt_gds_ac = abs(real(i(vd_pfet_01v8_lvt)))
let pfet_01v8_lvt_cgd_ac = abs(imag(i(vg_pfet_01v8_lvt))) / (2 * pi * 1e6)
let nfet_g5v0d10v5_gds_ac = abs(real(i(vd_nfet_g5v0d10v5)))
let nfet_g5v0d10v5_cgd_ac = abs(imag(i(vg_nfet_g5v0d10v5))) / (2 * pi * 1e6)
let pfet_g5v0d10v5_gds_ac = abs(real(i(vd_pfet_g5v0d10v5)))
let pfet_g5v0d10v5_cgd_ac = abs(imag(i(vg_pfet_g5v0d10v5))) / (2 * pi * 1e6)

* Print the drain-driven figures
echo "nfet_01v8_gds_ac = $&nfet_01v8_gds_ac"
echo "nfet_01v8_cgd_ac = $&nfet_01v8_cgd_ac"
echo "pfet_01v8_gds_ac = $&pfet_01v8_gds_ac"
echo "pfet_01v8_cgd_ac = $&pfet_01v8_cgd_ac"
echo "nfet_01v8_lvt_gds_ac = $&nfet_01v8_lvt_gds_ac"
echo "nfet_01v8_lvt_cgd_ac = $&nfet_01v8_lvt_cgd_ac"
echo "pfet_01v8_lvt_gds_ac = $&pfet_01v8_lvt_gds_ac"
echo "pfet_01v8_lvt_cgd_ac = $&pfet_01v8_lvt_cgd_ac"
echo "nfet_g5v0d10v5_gds_ac = $&nfet_g5v0d10v5_gds_ac"
echo "nfet_g5v0d10v5_cgd_ac = $&nfet_g5v0d10v5_cgd_ac"
echo "pfet_g5v0d10v5_gds_ac = $&pfet_g5v0d10v5_gds_ac"
echo "pfet_g5v0d10v5_cgd_ac = $&pfet_g5v0d10v5_cgd_ac"
.endc

.end
