from top import second
