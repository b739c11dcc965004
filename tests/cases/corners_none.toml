# a limits file without corners
kind = "analog"
