pulse reference for the raw file reader
va a 0 pulse(0 1.8 10n 1n 1n 19n 62.5n)
r1 a 0 1k
.control
set num_threads=1
tran 0.1n 500n
write pulse_binary.raw v(a)
set filetype=ascii
write pulse_ascii.raw v(a)
.endc
.end
