* Krill-Bias top: core, start-up and output bank
.subckt krill_bias VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 ALIVE ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2
+ ITAIL PBIAS NBIAS
xcore VDD VSS EN PBIAS NBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 krill_core
xstartup VDD VSS EN PBIAS NBIAS ALIVE krill_startup
xbank VDD VSS EN PBIAS ISRC0 ISRC1 ISRC2 ISRC3 ISNK0 ISNK1 ISNK2 ITAIL krill_bank
.ends krill_bias
