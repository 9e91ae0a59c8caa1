# Strict comparison for the redraw check: no series or parallel merging,
# no pin permutation (rppd P/M and PMOS S/D stay as drawn), no property
# deleted, no device class ignored. The kit's cells are black boxes here,
# so every property (w, l, b, m, ng, as, ad, ps, pd, Nx, selft, C) is
# compared as an exact string.
property series none
property parallel none
foreach dev {rppd sg13_hv_pmos npn13G2 cparasitic} {
  foreach c {-circuit1 -circuit2} {
    property "$c $dev" series disable
    property "$c $dev" parallel disable
    puts "STRICT $c $dev: series [property "$c $dev" series] parallel [property "$c $dev" parallel] props [property "$c $dev"]"
  }
}
