ngspice 45: an adc_bridge under gear maxord=1 writes past a state vector
* Reproduces the heap overflow behind the pending item cosim_maxord_crash.
* Run it under valgrind: with maxord=1, memcheck reports an invalid write of
* size 8 just after a block of size 8 at the first transient step; with
* maxord=2 (the engine bench's setting) it reports no error. In the system
* bench the same overflow, one per bridge, crashed ngspice (signal 11) at the
* first step once the level shifters gained their VDDC gate.
*   valgrind ngspice -b tests/cases/ngspice_bridge_maxord1.sp
.option method=gear maxord=1
V1 a 0 PULSE(0 1 10n 1n 1n 50n 100n)
R0 a 0 1k
aadc [a] [d] adcm
.model adcm adc_bridge in_low=0.5 in_high=0.5
.control
tran 1n 300n
.endc
.end
