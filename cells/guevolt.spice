* Guevolt top level
.subckt guevolt LA LB VRECT VOUT PG VREF EN VSS
xharvester LA LB VRECT VSS harvester
xcore VRECT VOUT VREF EN PG VSS core
.ends guevolt
