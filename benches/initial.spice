* hastyhold started from its settled common modes

* hold the summing nodes and VCMFB for the operating point
* VCMFB sits at VCMB - VOCM below the output common mode once the CMFB has settled, the charge
* that its sense and refresh capacitors then share. Each source acts through 1 ohm and a 1e9 H
* inductor, so it sets the operating point and leaves the transient free.
einit_xp init_xp 0 vol='v(xdut.xbody.vcmx)'
rinit_xp xdut.xbody.xp path_init_xp 1 noisy=0
linit_xp path_init_xp init_xp 1e9
einit_xn init_xn 0 vol='v(xdut.xbody.vcmx)'
rinit_xn xdut.xbody.xn path_init_xn 1 noisy=0
linit_xn path_init_xn init_xn 1e9
einit_vcmfb init_vcmfb 0 vol='v(xdut.xbody.vcmb) + (v(outp) + v(outn))/2 - v(xdut.xbody.vocm)'
rinit_vcmfb xdut.xbody.vcmfb path_init_vcmfb 1 noisy=0
linit_vcmfb path_init_vcmfb init_vcmfb 1e9
