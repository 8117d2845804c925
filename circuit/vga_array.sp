* i and q steering paths, three unit cells and one dummy each
* the dummy is drawn like a unit cell and keeps its dump pair on, so four devices
* conduct on every emitter node in every state.
.subckt vga_array i_p i_n q_p q_n sum_p sum_n vcc gnd vb_on vb_off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 bi8 bq0 bq1 bq2 bq3 bq4 bq5 bq6 bq7 bq8

* i path
xi1 i_p i_n sum_p sum_n vcc gnd bi0 bi1 bi2 vga_cell
xi2 i_p i_n sum_p sum_n vcc gnd bi3 bi4 bi5 vga_cell
xi3 i_p i_n sum_p sum_n vcc gnd bi6 bi7 bi8 vga_cell
xid i_p i_n sum_p sum_n vcc gnd vb_off vb_off vb_on vga_cell

* q path
xq1 q_p q_n sum_p sum_n vcc gnd bq0 bq1 bq2 vga_cell
xq2 q_p q_n sum_p sum_n vcc gnd bq3 bq4 bq5 vga_cell
xq3 q_p q_n sum_p sum_n vcc gnd bq6 bq7 bq8 vga_cell
xqd q_p q_n sum_p sum_n vcc gnd vb_off vb_off vb_on vga_cell
.ends vga_array
