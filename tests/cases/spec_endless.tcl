set count 0
while 1 {incr count}
