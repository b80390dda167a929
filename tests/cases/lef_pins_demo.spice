* Pin order and types of the demo macro in the LEF reader's cases
.subckt demo vdd vss a b y c
*.PININFO vdd:P vss:G a:I b:B y:O c:I
.ends demo
