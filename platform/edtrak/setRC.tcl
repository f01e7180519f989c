# Layer RC of sky130A

# Take the flow's sky130hd values, which are for the same metal stack
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
