* Ouray-Trip solver options
* Backward Euler with a tight truncation tolerance, because faster settings
* (maxord=2, a looser trtol) stop with "timestep too small" at decisions near
* balance in some decks. Decks that hold XSPICE bridges raise maxord to 2
* themselves, because ngspice 45 overruns the heap for each bridge under
* maxord=1.
.option method=gear maxord=1 reltol=1e-4 trtol=1 rshunt=1e12 cshunt=1e-16
