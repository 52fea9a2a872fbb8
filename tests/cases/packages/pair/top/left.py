from top.right import VALUE
NAME = 1
