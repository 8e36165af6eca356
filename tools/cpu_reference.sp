Ring oscillator of level-1 inverters, the CPU time reference
* ----------------------------------------------------------------------
* cpu_reference.sp    Fixed deck whose CPU time is the budget's unit
* ----------------------------------------------------------------------
* Written by tools/cpu_reference.py. The deck never changes, because the
* sign-off run's CPU time is counted in multiples of this one.

.model nmos_ref nmos level=1 vto=0.5 kp=200u lambda=0.05 cgso=0.3n cgdo=0.3n
.model pmos_ref pmos level=1 vto=-0.5 kp=80u lambda=0.05 cgso=0.3n cgdo=0.3n

.subckt ring_stage in out vdd
mn out in 0   0   nmos_ref w=1u l=0.15u
mp out in vdd vdd pmos_ref w=2u l=0.15u
cl out 0 5f
.ends ring_stage

vdd vdd 0 1.8
x0 n0 n1 vdd ring_stage
x1 n1 n2 vdd ring_stage
x2 n2 n3 vdd ring_stage
x3 n3 n4 vdd ring_stage
x4 n4 n5 vdd ring_stage
x5 n5 n6 vdd ring_stage
x6 n6 n7 vdd ring_stage
x7 n7 n8 vdd ring_stage
x8 n8 n9 vdd ring_stage
x9 n9 n10 vdd ring_stage
x10 n10 n11 vdd ring_stage
x11 n11 n12 vdd ring_stage
x12 n12 n13 vdd ring_stage
x13 n13 n14 vdd ring_stage
x14 n14 n15 vdd ring_stage
x15 n15 n16 vdd ring_stage
x16 n16 n17 vdd ring_stage
x17 n17 n18 vdd ring_stage
x18 n18 n19 vdd ring_stage
x19 n19 n20 vdd ring_stage
x20 n20 n21 vdd ring_stage
x21 n21 n22 vdd ring_stage
x22 n22 n23 vdd ring_stage
x23 n23 n24 vdd ring_stage
x24 n24 n25 vdd ring_stage
x25 n25 n26 vdd ring_stage
x26 n26 n27 vdd ring_stage
x27 n27 n28 vdd ring_stage
x28 n28 n29 vdd ring_stage
x29 n29 n30 vdd ring_stage
x30 n30 n31 vdd ring_stage
x31 n31 n32 vdd ring_stage
x32 n32 n33 vdd ring_stage
x33 n33 n34 vdd ring_stage
x34 n34 n35 vdd ring_stage
x35 n35 n36 vdd ring_stage
x36 n36 n37 vdd ring_stage
x37 n37 n38 vdd ring_stage
x38 n38 n39 vdd ring_stage
x39 n39 n40 vdd ring_stage
x40 n40 n41 vdd ring_stage
x41 n41 n42 vdd ring_stage
x42 n42 n43 vdd ring_stage
x43 n43 n44 vdd ring_stage
x44 n44 n45 vdd ring_stage
x45 n45 n46 vdd ring_stage
x46 n46 n47 vdd ring_stage
x47 n47 n48 vdd ring_stage
x48 n48 n49 vdd ring_stage
x49 n49 n50 vdd ring_stage
x50 n50 n51 vdd ring_stage
x51 n51 n52 vdd ring_stage
x52 n52 n53 vdd ring_stage
x53 n53 n54 vdd ring_stage
x54 n54 n55 vdd ring_stage
x55 n55 n56 vdd ring_stage
x56 n56 n57 vdd ring_stage
x57 n57 n58 vdd ring_stage
x58 n58 n59 vdd ring_stage
x59 n59 n60 vdd ring_stage
x60 n60 n61 vdd ring_stage
x61 n61 n62 vdd ring_stage
x62 n62 n63 vdd ring_stage
x63 n63 n64 vdd ring_stage
x64 n64 n65 vdd ring_stage
x65 n65 n66 vdd ring_stage
x66 n66 n67 vdd ring_stage
x67 n67 n68 vdd ring_stage
x68 n68 n69 vdd ring_stage
x69 n69 n70 vdd ring_stage
x70 n70 n71 vdd ring_stage
x71 n71 n72 vdd ring_stage
x72 n72 n73 vdd ring_stage
x73 n73 n74 vdd ring_stage
x74 n74 n75 vdd ring_stage
x75 n75 n76 vdd ring_stage
x76 n76 n77 vdd ring_stage
x77 n77 n78 vdd ring_stage
x78 n78 n79 vdd ring_stage
x79 n79 n80 vdd ring_stage
x80 n80 n81 vdd ring_stage
x81 n81 n82 vdd ring_stage
x82 n82 n83 vdd ring_stage
x83 n83 n84 vdd ring_stage
x84 n84 n85 vdd ring_stage
x85 n85 n86 vdd ring_stage
x86 n86 n87 vdd ring_stage
x87 n87 n88 vdd ring_stage
x88 n88 n89 vdd ring_stage
x89 n89 n90 vdd ring_stage
x90 n90 n91 vdd ring_stage
x91 n91 n92 vdd ring_stage
x92 n92 n93 vdd ring_stage
x93 n93 n94 vdd ring_stage
x94 n94 n95 vdd ring_stage
x95 n95 n96 vdd ring_stage
x96 n96 n97 vdd ring_stage
x97 n97 n98 vdd ring_stage
x98 n98 n99 vdd ring_stage
x99 n99 n100 vdd ring_stage
x100 n100 n0 vdd ring_stage
.ic v(n0)=0

.control
set num_threads=1
tran 1p 40n uic
.endc
.end
