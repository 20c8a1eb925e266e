drift_hot bench: calibrate at the corner, the die warms to 85 C, tracking, AC
*------------------------------------------------------------------------------
* drift_hot.sp  Notch after the die warms to 85 C with tracking on
*------------------------------------------------------------------------------
.include benches/harness.spice
.param die=85
.include benches/drift.spice
.end
