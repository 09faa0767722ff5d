Denvo receiver noise by device at det and at out, carrier off

.include leaves.inc

* OPERATING POINT GUESSES
.include guesses.inc

* BOARD
* rf sees the generator through the match at baseband, and the pad allowance
rsource rf_board 0 50
lmatch rf_board rf 34.3n
cpad rf 0 100f

* SUPPLY AND PINS
vsupply vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 {vdd}

* PROBE
* The series probe of the model bench, for the band that the noise is integrated over
vprobe det_amplifier det_detector dc 0 ac 1
vjoint fb out 0

* LONE RESISTORS
* The detector's filter rppd and an rhigh of the same size, each on a current drive
xlone_rppd lone_rppd 0 0 rppd w=0.5u l=45u
ilone_rppd 0 lone_rppd dc 0 ac 1
xlone_rhigh lone_rhigh 0 0 rhigh w=0.5u l=45u
ilone_rhigh 0 lone_rhigh dc 0 ac 1

.control
set num_threads=1

* OPERATING POINT
* A failed Newton run falls back to a transient operating point that can leave
* rst high and vref low; the post step fails the run when the log shows one.
op
let rst_level = v(rst)
let vref_level = v(vref)
if rst_level gt 0.1 or vref_level lt 0.4 or vref_level gt 0.52
  echo "noise: no valid operating point, rst $&rst_level V, vref $&vref_level V"
  quit 1
end

* BAND
ac dec 50 10m 100meg
let gain = mag(v(out) / (v(det_amplifier) - v(det_detector)))
set wr_singlescale
set wr_vecnames
wrdata band.dat gain
destroy all

* NOISE BY DEVICE
* ngspice refuses .noise under KLU, so the sparse solver is chosen here. The
* trailing 1 keeps every noise source's density in the plot noise1. Its vector
* names hold spaces, so the plot goes out as an ASCII raw file, one name a line.
option sparse
set filetype=ascii
noise v(det_amplifier, rep) vprobe dec 20 10 10meg 1
setplot noise1
write noise_det.raw
destroy all

noise v(out) vprobe dec 20 10 10meg 1
setplot noise1
write noise_out.raw
destroy all

* RESISTOR CHECK
* Output times input density over 4kT is 1 for a resistor that makes its thermal noise.
noise v(lone_rppd) ilone_rppd lin 3 1meg 10meg
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata rppd_noise.dat output input
destroy all

noise v(lone_rhigh) ilone_rhigh lin 3 1meg 10meg
setplot noise1
let output = onoise_spectrum
let input = inoise_spectrum
wrdata rhigh_noise.dat output input
.endc

.end
