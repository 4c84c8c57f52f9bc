include = "tests/cases/records/crossings.toml"

[[spec]]
name = "p1db_lo"
figure = "p1db.ip1db_dbm"
min = -22
