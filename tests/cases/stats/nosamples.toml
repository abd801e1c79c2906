# Limits written here for the stats tests: the Monte Carlo feedthrough row
# without its samples key, so its sampled values have no row to answer to.

[[spec]]
name = "lo_if_ft_db"
figure = "feedthru.lo_if_db"
max = -35
unit = "dB"

[[spec]]
name = "lo_if_ft_mc_db"
figure = "feedthru.lo_if_db"
max = -35
unit = "dB"
