# test case: a loop where the arrays should be
while 1 {}
