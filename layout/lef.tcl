# abstract of the macro from its GDS; run from build/lef
gds read ../gds/locds.gds
load locds
select top cell
port makeall
lef write locds.lef -hide
quit -noprompt
