RC step response for the raw file reader tests

* 100 MHz pulse of 30% duty
vin in 0 PULSE(0 1.2 1n 100p 100p 2.9n 10n)

* tau of 1 ns
r1 in out 1k
c1 out 0 1p

* Write the raw files into the working directory
.control
set num_threads=1
op
tran 100p 25n
write rc_step_binary.raw
write rc_step_plots.raw op1.all tran1.all
set filetype=ascii
write rc_step_ascii.raw
.endc

.end
