from top import left
VALUE = 2
