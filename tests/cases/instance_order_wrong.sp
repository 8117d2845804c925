deliberate test case: a block of selft = 0 npn13G2 listed before a self-heating one
.subckt held c b e
xq1 c b e 0 npn13G2 Nx=1 selft=0 dtemp=1.2 $ takes the rise of xwarm
xq2 c b e 0 npn13G2
+ Nx=8 selft=0
.ends held

xheld c b1 e1 held
xwarm c b2 e2 0 npn13G2 Nx=4
xlast c b3 e3 0 npn13G2 Nx=1 selft=0
.end
