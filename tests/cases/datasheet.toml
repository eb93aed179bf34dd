include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "power_down_current"
figure = "startup.idd_pd_ua"
max = 10
unit = "uA"
about = "Supply current with pd high"
