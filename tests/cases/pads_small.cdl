************************************************************************
* Library Name: demo_io
* Cell Name:    demo_clamp
* View Name:    schematic
************************************************************************

*.SCALE METER
.PARAM

*.GLOBAL sub!

.SUBCKT demo_clamp gate pad tie
*.PININFO gate:I pad:B tie:B
MN0<1> pad gate tie sub! sg13_hv_nmos m=1 w=2.2u l=500.0n ng=1
MN0<2> pad gate tie sub! sg13_hv_nmos m=1 w=2.2u
+ l=500.0n ng=1
DD0 sub! gate dantenna m=1 w=600n l=600n a=360f p=2.4u
XR0 tie sub! / ptap1 r=12.5 A=40p Perim=25u w=6u l=6u
.ENDS

.SUBCKT demo_guard pin1 pin2
*.PININFO pin1:B pin2:B
RR3 pin1 mid 1.2K $SUB=sub! $[res_rppd] m=1 l=5u w=1u ps=180n trise=0.0
+ b=0
RR4 mid pin2 800.5 $SUB=pin2 $[res_rppd] m=1 l=3u w=500n ps=180n trise=0.0 b=0
.ENDS

.SUBCKT demo_pad core pad vdd vss
*.PININFO core:I pad:B vdd:B vss:B
XI0 net1 pad vss / demo_clamp
XI1 core pad / demo_guard
MP0 net1 core vdd vdd sg13_hv_pmos m=1 w=4u l=450.00n ng=2
XR1 vss sub! / ptap1 r=30.1 A=16p Perim=16u w=4u l=4u
.ENDS demo_pad

.SUBCKT demo_spare a b
DD1 a b dpantenna m=1 w=1u l=2u a=2p p=6u
.ENDS

.SUBCKT demo_gallery
XI9 c p vdd vss / demo_pad
.ENDS
