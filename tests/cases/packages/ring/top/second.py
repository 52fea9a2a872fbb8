from top.third import VALUE
