* Bench photodiode: photocurrent IPH from the cathode (VDD) into the anode (IN), its CPD (2 pF
* unless a bench sets the accepted range's top, 5 pF),
* and a kit n+/p-well junction (100 um2) for the dark current and the forward clamp.
.subckt filam_pd IN VDD iph=0 cpd=2p
Iph VDD IN {iph}
Cpd IN 0 {cpd}
Xj IN VDD sky130_fd_pr__diode_pw2nd_05v5 area=1e-10 perim=4e-5
.ends filam_pd
