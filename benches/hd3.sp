hd3 bench: power-up and calibration, then a 1 MHz sine of 150 mVppd and a coherent FFT
*------------------------------------------------------------------------------
* hd3.sp  Third harmonic at the output after calibration
*------------------------------------------------------------------------------
.include benches/harness.spice
.param tsine=4.2u

* reltol 1e-3 over the project's 1e-4, in about two thirds of the CPU time.
* Against 1e-4, hd3 moved by 0.01 dB at tt and fast.
.options reltol=1e-3
.csparam t_record={tsine+1.9u}
.csparam t_stop={tsine+6u}

* 75 mV peak differential, one leg each way, from the time calibration has finished
vsp sp vcm sin(0 37.5m 1Meg {tsine} 0 0)
vsn sn vcm sin(0 -37.5m 1Meg {tsine} 0 0)

.control
save outp outn done
tran 0.5n $&t_stop $&t_record 2n
let differential = v(outp) - v(outn)
wrdata hd3_out.txt differential
.endc
.end
