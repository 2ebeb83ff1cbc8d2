.param child_n = 1.1
