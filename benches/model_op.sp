model op bench: operating point of the held IP, written for the model's later runs
*------------------------------------------------------------------------------
* model_op.sp  Operating point of the model harness
*------------------------------------------------------------------------------
.include benches/model_harness.spice

.control
set filetype=ascii
op
write model_op.raw all
.endc
.end
