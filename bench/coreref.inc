* narkick benches: the copy of the core that gives D1's trip to the whole-IP benches and the drain bench.
* Included after the deck's .param strap; the deck runs its ramp with the TEG at 0 V and stops on up1r.
* a copy of the core on a source of its own, for D1's trip at the start of each deck (the core draws from
* VSTO alone, so VIN plays no part): a ramp from 0.6 V (both detectors low, one state) at 0.03 mV/us, the
* det bench's 10 nF rate, while the TEG stays at 0 V (.param tegon = 0). Its own ramp repeats in the later
* transients, apart from the IP. Two ways were tried before: a .dc sweep of the IP's own storage node with
* VIN = 0 left the unpowered ring and pump without a DC solution at each point, and a .dc sweep of this copy
* landed the bistable detectors in either state (notes/failures.md).
xcref vref 0 sref dref1 dref2 core
Vref vref 0 PWL(0 0.6 1u 0.6 30m 1.45)
Bup1r up1r 0 V = v(dref1) > 0.9 * v(vref) ? 1 : 0
Rsrh sref vref {1k + (1 - strap) * 1T}
Rsrl sref 0 {1k + strap * 1T}
Bhref lhref 0 V = 0.5 * v(vref)
.save v(vref) v(dref1) v(lhref) v(up1r)
