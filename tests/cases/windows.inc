* The model fit's tests run on these windows, whatever benches/windows.inc holds.
.param vtune_bottom = 0.65
.param vtune_mid = 0.8
.param vtune_top = 0.95
.param record = 53n
.param running_record = 25n
.param frequency_slot = 6n
.param frequency_settle = 2n
