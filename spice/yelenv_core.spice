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

* estimated wire loads, until the core is drawn
* 0.1 fF per um of minimum metal over the routes that the floorplan will need
CWVO VO VSS 30f
CWVAV VAV VSS 30f
CWVB VB VSS 20f
CWREF IREF VSS 30f
CWNB NB VSS 20f
CWNL NL VSS 10f
CWNR NR VSS 10f
CWOUT DOUTA VSS 5f
.ends yelenv_core
