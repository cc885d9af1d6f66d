# ------------------------------------------------------------------------------------------
# antennas.tcl  antenna check of the routed sequencer (openroad)
# ------------------------------------------------------------------------------------------
# Environment: SEQ_ODB and SEQ_REPORT. The counts go to the log (ANT-0001, ANT-0002), which
# scripts/flow_report.py reads.
read_db $::env(SEQ_ODB)
check_antennas -report_file $::env(SEQ_REPORT)
