# set the mode before the first timing update, since sta 3.1.0 crashes when the mode changes after one
switch -- $env(VESTAT_POCV_MODE) {
  scalar {}
  normal { sta::set_pocv_mode normal }
  default { error "VESTAT_POCV_MODE is $env(VESTAT_POCV_MODE), not scalar or normal" }
}
puts "vestat pocv_mode [sta::pocv_mode]"
puts "vestat pocv_quantile [sta::pocv_quantile]"
