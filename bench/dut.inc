* Krill-Bias top as in spice/krill_bias.spice, with ammeters on the core's supply and the start-up's NBIAS pin
.subckt krill_bias_probed VDD VSS EN ALIVE ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ITAIL PBIAS NBIAS
vcore VDD vdd_core 0
vkick kick NBIAS 0
xcore vdd_core VSS EN PBIAS NBIAS krill_core
xstartup VDD VSS EN PBIAS kick ALIVE krill_startup
xbank VDD VSS EN PBIAS ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ITAIL krill_bank
.ends krill_bias_probed
