# a row that scripts/datasheet.py has no parameter for
[[spec]]
name = "nokit_row"
figure = "ota.gain_db"
about = "open-loop gain | lowest"
