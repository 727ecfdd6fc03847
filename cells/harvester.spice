* Guevolt harvester: doubler, limiter and rail storage
.subckt harvester LA LB VRECT VSS
xrectifier LA LB VRECT VRECT VSS rectifier
xlimiter VRECT LA VSS limiter

* storage, 200 pF
xcstore1 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore2 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore3 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore4 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore5 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore6 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore7 VRECT VSS cap_cmim w=129.1u l=129.1u
xcstore8 VRECT VSS cap_cmim w=129.1u l=129.1u
.ends harvester
