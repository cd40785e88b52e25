# Worst slack of the routed design at each corner, from its extracted parasitics
set results $::env(RESULTS_DIR)

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# The SDC comes after the parasitics, so the port delays count from the routed tree.
set ::clock_tree_built 1
source $::env(LOSCTL_SDC)

foreach corner {slow fast} {
  foreach side {max min} {
    puts [format "slack %s %s %.4f" $corner $side [worst_slack -corner $corner -$side]]
  }
}
