# ORFS calls pin_access without -min_access_points. With one access point a pin
# it takes a fifth of the time on this block, and the detailed router reuses
# these points instead of searching again.
if {[info commands stock_pin_access] eq ""} {
  rename pin_access stock_pin_access
  proc pin_access {args} {
    stock_pin_access -min_access_points 1 {*}$args
  }
}
