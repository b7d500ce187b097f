crashbackups stop
if {[catch {
drc off
gds readonly true
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
port makeall
lef write $::env(LEF_OUT) -hide
} problem]} { puts "Error: $problem"; exit 1 }
quit -noprompt
