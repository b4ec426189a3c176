error_amp input noise

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Close the loop with PG at vin - 1.0 V
* The shift is the gap between PG and the 0.9 V that VREF settles at.
* The inductor closes the loop at DC and opens it for the noise sweep.
Vshift pg shifted {vin - 1.9}
Lloop shifted vref 1G

* Drive VREF, the input that noise is referred to
Cinject drive vref 1
Vdrive drive 0 dc 0 ac 1

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
noise v(pg) Vdrive dec 50 100 100k

* Report the integrated input noise
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* Keep the density for a hand sum
setplot noise1
wrdata error_amp_noise_density.txt inoise_spectrum
.endc

.end
