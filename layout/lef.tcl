# Cell, GDS and LEF paths come from the environment: LEF_CELL, LEF_GDS, LEF_OUT.
gds readonly true
gds rescale false
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
port makeall
lef write $::env(LEF_OUT) -hide
quit -noprompt
