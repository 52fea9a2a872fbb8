from top.first import NAME
VALUE = 1
