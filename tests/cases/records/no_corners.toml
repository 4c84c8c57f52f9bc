kind = "models"

[[spec]]
name = "s21_hi"
figure = "sparams.s21_hi_min_db"
min = 11
