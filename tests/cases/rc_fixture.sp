rc_fixture: RC low pass, test input of the raw reader tests
* ------------------------------------------------------------------------------------------
* rc_fixture: RC low pass, transient and AC raw files
* ------------------------------------------------------------------------------------------

* 1 kohm and 1 pF: corner at 159.15 MHz
V1 in  0   PULSE(0 1 1n 0.1n 0.1n 5n 10n) AC 1
R1 in  out 1k
C1 out 0   1p

.control
set num_threads=1
tran 0.5n 20n
write rc_tran_binary.raw
set filetype=ascii
write rc_tran_ascii.raw
set filetype=binary
ac dec 2 1e6 1e9
write rc_ac_binary.raw
set filetype=ascii
write rc_ac_ascii.raw
.endc
.end
