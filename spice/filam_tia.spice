* filam_tia: the transimpedance stage.
* Op-amp: lvt PMOS pair (4 uA tail) folded into NMOS sinks FA/FB (3 uA each; the trim DAC feeds
* these nodes), NMOS cascodes, a low-voltage PMOS cascode mirror whose output X is VDD-referred
* (X sits at VDD - V_SG of the mirror at balance), a PMOS common-source output MPO ratioed to
* that mirror (standby current set by ratio at every corner) with a 6 uA NMOS sink, Miller Cc
* with a nulling resistor from X to OUT.
* The core (filam_tia_core) is drawn: layout/filam_tia_core.tcl, signed off by signoff/filam_tia.toml,
* its story in doc/datasheet/tia.md.
* Feedback: unit-resistor array, 15 kOhm res_high_po units 1.41 um wide: R1 = 100 units
* (1.5 MOhm), R2 = 10 (150 kOhm), R3 = 1 (15 kOhm). Each range has a Kelvin pair: a force switch
* from its end K_k to SUM carries 4*IPH, a sense switch from K_k to the op-amp's inverting input
* SNS carries none, so no switch resistance sits in any gain.
* Polarity: SNS is the inverting input (M1). FA is the folding node under M2 (VREF side),
* FB under M1: current into FA lowers OUT, into FB raises it.
.subckt filam_tia VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2
* the product ties the sense network to the op-amp's inverting input; the loop bench opens
* this one wire (SNS) to inject, which is why the core has it as two ports
XCORE VDD VSS SUM VREF OUT FA FB RSEL1 RSEL2 RSEL3 IB_OP1 IB_OP2 SNS SNS filam_tia_core
.ends filam_tia
