* Bench photodiode: photocurrent IPH from the cathode (VDD) into the anode (IN), its 2 pF,
* and a kit n+/p-well junction (100 um2) for the dark current and the forward clamp.
.subckt filam_pd IN VDD iph=0
Iph VDD IN {iph}
Cpd IN 0 2p
Xj IN VDD sky130_fd_pr__diode_pw2nd_05v5 area=1e-10 perim=4e-5
.ends filam_pd
