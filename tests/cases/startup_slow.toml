title = "Start-up from a 10 us supply ramp: decisions alternate from the first judged chip of each power-up"
kind = "startup"

# as startup.toml, with the ramp 10 us long (benches/startup_slow.sp, from
# 50 ns to 10.05 us): rst_n low for 101 chips, until 25 ns after the ramp ends
[stimulus]
seed = 5113
off_chips = 101
chips_b = 42
chips = 60
pd_chips = 16
margin = 20
margin_b = 6
margin_fill = 3
fill_chips = 6
