# Adaptive delay loop: targets and budgets of the sizing.
# Ca comes from the delay element's spec and m from the pump's; the sizing
# chooses Cb from the gamma target.
kit sky130A
vdd 1.8
lock_range_us {1 1000}
points_us {1 10 100 1000}
gamma 0.36
gamma_window {0.2 0.5}
step_us {97 126.1 67.9}
step_periods 40
step_error_pct 2
lock_error_pct 5
jitter_pct 0.5
supply_ua 1.0
supply_at_us 10
supply_margin_pct 30
area_um2 15000
cb_side_max_um 30
ibias_na 50
