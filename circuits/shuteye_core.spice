* shuteye_core: Nagata reference and trim mirror, the drawn core

.subckt shuteye_core vdd vss en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb
xref vdd vss en vbp nagata_ref
xmirror vdd vss en trim0 trim1 trim2 trim3 trim4 vbp vbc vbcm icha ichb trim_mirror
.ends shuteye_core
