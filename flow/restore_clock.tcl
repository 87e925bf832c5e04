# Restore the HOLD clock

# The stock global route step redefines every clock from its period alone
# before it writes 5_1_grt.sdc, which moves HOLD's fall to mid-cycle. Read the
# constraints again so that routing and the final report time the real waveform.
read_sdc $::env(ERDCELL_SDC)
set_propagated_clock [all_clocks]
