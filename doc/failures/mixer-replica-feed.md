# Transconductor replica without a current source

In the first netlist the transconductor replica was an NMOS diode whose only other connection was an NMOS mirror of nb_mix, so nothing fed it current. The replica and the transconductor gate sat at 0 V, the stack carried no current and node g rose to 1.6 V. A PMOS mirror of the local P bias now feeds the replica.

Run: operating point of the mixer at tt (schematic), v(tg) = 0 V and v(g) = 1.61 V.
