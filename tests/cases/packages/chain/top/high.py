from top.inner import low
