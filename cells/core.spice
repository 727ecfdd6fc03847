* Guevolt core: bias, regulator and power-good detector
.subckt core VRECT VOUT VREF EN PG VSS
xbias VRECT EN IBREG IBPG ENI VSS bias
xregulator VRECT VOUT VOUT VREF IBREG ENI VSS regulator
xpowergood VRECT VOUT VREF IBPG ENI PG VSS powergood

* storage, 100 pF
xcout1 VOUT VSS cap_cmim w=129.1u l=129.1u
xcout2 VOUT VSS cap_cmim w=129.1u l=129.1u
xcout3 VOUT VSS cap_cmim w=129.1u l=129.1u
xcout4 VOUT VSS cap_cmim w=129.1u l=129.1u
.ends core
