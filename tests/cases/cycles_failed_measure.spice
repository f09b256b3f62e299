* a measure that cannot be met
V1 a 0 PWL(0 0 1n 1.2)
R1 a b 1k
R2 b 0 1k
.tran 10p 1n
.measure tran half find v(b) at=1n
.measure tran never when v(b)=5
.end
