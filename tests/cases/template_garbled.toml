[row
height = 3.36
