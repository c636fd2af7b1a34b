# The stock metrics hold the worst slack over both corners only, so each
# corner's own worst is added beside them.
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts "Corner $corner: worst setup slack $setup, worst hold slack $hold"
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
}
