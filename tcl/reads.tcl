# ---------------------------------------------------------------------------
# reads.tcl  OpenSTA reads a test design's Liberty, netlist, SPEF and SDF
# ---------------------------------------------------------------------------
# The caller sets liberty, netlist, top, spef (empty for none) and sdf.

read_liberty $liberty
read_verilog $netlist
link_design $top

# Parasitics of the RC nets
if {$spef ne ""} {
  read_spef $spef
  report_parasitic_annotation
}

# Delays, every arc annotated
read_sdf $sdf
report_annotated_delay -report_unannotated -max_lines 200
