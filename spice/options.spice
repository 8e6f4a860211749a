* Ouray-Trip solver options
* Backward Euler. Decks that hold XSPICE bridges raise maxord to 2
* themselves, because ngspice 45 overruns the heap for each bridge under
* maxord=1. maxord=2 for every deck stopped the solver at decisions near
* balance (design notes, Short runs). trtol=3 in place of 1 took a third
* fewer points through the trip deck's two decisions and moved its trips by
* under 0.01 mV; the stops once met under trtol=3 fell at the Schmitt
* inverters that the output stage no longer has (design notes, Shorter runs
* with the window). The default Sparse 1.3 solver stays: KLU was faster but
* failed operating points with divider_ov disabled (same section).
.option method=gear maxord=1 reltol=1e-4 trtol=3 rshunt=1e12 cshunt=1e-16
