# Lane: clock dummy too small for the divider on I

The lane's clock dummy is two Nx 2 followers at 0.1 mA, about 7.3 fF a side.
It was first placed on I/Ib, on a `clock_load_tb` figure that gave both
pairs the same 40 fF of wire. The lane's own wire estimates are 83 fF on each
I/Ib net (spine and three tap cells) and 75 fF on each Q/Qb net (spine and
two tap cells). With those wires, the 5 GHz divider on Qb and the dummy on
I/Ib, I/Ib was the heavier pair by 7.3 fF a side (`clock_load_tb`, typical,
schematic), and `clock_buffer_tb` gave an I-to-Q skew of -0.33 to -0.60 ps
over the locked and crossed corners with each buffer at its 50% code
(negative when Q is early). The dummy accounted for 0.14 to 0.25 ps of it.

The lane now runs the 5 GHz divider on I and carries the dummy on Q/Qb. With
that wiring `clock_load_tb` finds I/Ib heavier by 16.6 fF a side at the
typical corner, so the dummy balances less than a third of the divider and
wire excess. `clock_skew_tb` (both buffers at code 32, the lane's wiring)
gives -0.78, -0.99, -0.67 and -0.88 ps at the typical, slow, fast and
cold corners (-0.96 to -1.24 ps with the dummy removed). This is inside the
1.5 ps budgeted for I against Q, with 0.5 ps left at the slow corner.

Raising the dummy to Nx 7 a side would balance the pairs: `clock_load_tb`
at the typical corner leaves I/Ib heavier by 4.2 fF with Nx 6, and each Nx
adds about 3.1 fF. That run was made with the dummy's 0.2 mA sink unchanged.
The skew with a larger dummy was not simulated.
