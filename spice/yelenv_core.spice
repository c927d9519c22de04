* yelenv_core: detector, bias loop, reference and comparator
.include yelenv_envdet.spice
.include yelenv_erramp.spice
.include yelenv_vref.spice
.include yelenv_schmitt.spice
.include yelenv_trimdac.spice

.subckt yelenv_core VDD VSS GNDRF G1 G2 VB VO VAV IREF EN CAL TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DOUTA
XDET VDD VSS GNDRF G1 G2 VO VAV CAL yelenv_envdet
XAMP VDD VSS VAV IREF VB EN CAL yelenv_erramp
XREF VDD VSS IREF EN NB yelenv_vref

* comparator, DOUTA high when VO is below VAV
XCMP VDD VSS VAV VO NB CAL NL NR DOUTA yelenv_schmitt
XDAC VDD VSS NB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAL NL NR yelenv_trimdac

.ends yelenv_core
