# ---------------------------------------------------------------------------
# reads.tcl  OpenSTA reads a test design's Liberty, netlist, SPEF and SDF
# ---------------------------------------------------------------------------

read_liberty $liberty
read_verilog $netlist
link_design $top

# Parasitics of the RC nets
if {$spef ne ""} {
  read_spef $spef
  report_parasitic_annotation -report_unannotated
}

# Delays, every arc annotated
read_sdf $sdf
report_annotated_delay -report_unannotated -max_lines 200
