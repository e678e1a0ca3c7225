* Identifier array with common-centroid cells: 8 x 16 cells inside a ring of 52 dummy cells
.subckt id_array_cc RST RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDI VSS

* Core cells, bit c of word r is the Q of XR<r>C<c>
XR0C0 RST RWL0 BL0 BLB0 VDDI VSS id_cell_cc
XR0C1 RST RWL0 BL1 BLB1 VDDI VSS id_cell_cc
XR0C2 RST RWL0 BL2 BLB2 VDDI VSS id_cell_cc
XR0C3 RST RWL0 BL3 BLB3 VDDI VSS id_cell_cc
XR0C4 RST RWL0 BL4 BLB4 VDDI VSS id_cell_cc
XR0C5 RST RWL0 BL5 BLB5 VDDI VSS id_cell_cc
XR0C6 RST RWL0 BL6 BLB6 VDDI VSS id_cell_cc
XR0C7 RST RWL0 BL7 BLB7 VDDI VSS id_cell_cc
XR0C8 RST RWL0 BL8 BLB8 VDDI VSS id_cell_cc
XR0C9 RST RWL0 BL9 BLB9 VDDI VSS id_cell_cc
XR0C10 RST RWL0 BL10 BLB10 VDDI VSS id_cell_cc
XR0C11 RST RWL0 BL11 BLB11 VDDI VSS id_cell_cc
XR0C12 RST RWL0 BL12 BLB12 VDDI VSS id_cell_cc
XR0C13 RST RWL0 BL13 BLB13 VDDI VSS id_cell_cc
XR0C14 RST RWL0 BL14 BLB14 VDDI VSS id_cell_cc
XR0C15 RST RWL0 BL15 BLB15 VDDI VSS id_cell_cc

XR1C0 RST RWL1 BL0 BLB0 VDDI VSS id_cell_cc
XR1C1 RST RWL1 BL1 BLB1 VDDI VSS id_cell_cc
XR1C2 RST RWL1 BL2 BLB2 VDDI VSS id_cell_cc
XR1C3 RST RWL1 BL3 BLB3 VDDI VSS id_cell_cc
XR1C4 RST RWL1 BL4 BLB4 VDDI VSS id_cell_cc
XR1C5 RST RWL1 BL5 BLB5 VDDI VSS id_cell_cc
XR1C6 RST RWL1 BL6 BLB6 VDDI VSS id_cell_cc
XR1C7 RST RWL1 BL7 BLB7 VDDI VSS id_cell_cc
XR1C8 RST RWL1 BL8 BLB8 VDDI VSS id_cell_cc
XR1C9 RST RWL1 BL9 BLB9 VDDI VSS id_cell_cc
XR1C10 RST RWL1 BL10 BLB10 VDDI VSS id_cell_cc
XR1C11 RST RWL1 BL11 BLB11 VDDI VSS id_cell_cc
XR1C12 RST RWL1 BL12 BLB12 VDDI VSS id_cell_cc
XR1C13 RST RWL1 BL13 BLB13 VDDI VSS id_cell_cc
XR1C14 RST RWL1 BL14 BLB14 VDDI VSS id_cell_cc
XR1C15 RST RWL1 BL15 BLB15 VDDI VSS id_cell_cc

XR2C0 RST RWL2 BL0 BLB0 VDDI VSS id_cell_cc
XR2C1 RST RWL2 BL1 BLB1 VDDI VSS id_cell_cc
XR2C2 RST RWL2 BL2 BLB2 VDDI VSS id_cell_cc
XR2C3 RST RWL2 BL3 BLB3 VDDI VSS id_cell_cc
XR2C4 RST RWL2 BL4 BLB4 VDDI VSS id_cell_cc
XR2C5 RST RWL2 BL5 BLB5 VDDI VSS id_cell_cc
XR2C6 RST RWL2 BL6 BLB6 VDDI VSS id_cell_cc
XR2C7 RST RWL2 BL7 BLB7 VDDI VSS id_cell_cc
XR2C8 RST RWL2 BL8 BLB8 VDDI VSS id_cell_cc
XR2C9 RST RWL2 BL9 BLB9 VDDI VSS id_cell_cc
XR2C10 RST RWL2 BL10 BLB10 VDDI VSS id_cell_cc
XR2C11 RST RWL2 BL11 BLB11 VDDI VSS id_cell_cc
XR2C12 RST RWL2 BL12 BLB12 VDDI VSS id_cell_cc
XR2C13 RST RWL2 BL13 BLB13 VDDI VSS id_cell_cc
XR2C14 RST RWL2 BL14 BLB14 VDDI VSS id_cell_cc
XR2C15 RST RWL2 BL15 BLB15 VDDI VSS id_cell_cc

XR3C0 RST RWL3 BL0 BLB0 VDDI VSS id_cell_cc
XR3C1 RST RWL3 BL1 BLB1 VDDI VSS id_cell_cc
XR3C2 RST RWL3 BL2 BLB2 VDDI VSS id_cell_cc
XR3C3 RST RWL3 BL3 BLB3 VDDI VSS id_cell_cc
XR3C4 RST RWL3 BL4 BLB4 VDDI VSS id_cell_cc
XR3C5 RST RWL3 BL5 BLB5 VDDI VSS id_cell_cc
XR3C6 RST RWL3 BL6 BLB6 VDDI VSS id_cell_cc
XR3C7 RST RWL3 BL7 BLB7 VDDI VSS id_cell_cc
XR3C8 RST RWL3 BL8 BLB8 VDDI VSS id_cell_cc
XR3C9 RST RWL3 BL9 BLB9 VDDI VSS id_cell_cc
XR3C10 RST RWL3 BL10 BLB10 VDDI VSS id_cell_cc
XR3C11 RST RWL3 BL11 BLB11 VDDI VSS id_cell_cc
XR3C12 RST RWL3 BL12 BLB12 VDDI VSS id_cell_cc
XR3C13 RST RWL3 BL13 BLB13 VDDI VSS id_cell_cc
XR3C14 RST RWL3 BL14 BLB14 VDDI VSS id_cell_cc
XR3C15 RST RWL3 BL15 BLB15 VDDI VSS id_cell_cc

XR4C0 RST RWL4 BL0 BLB0 VDDI VSS id_cell_cc
XR4C1 RST RWL4 BL1 BLB1 VDDI VSS id_cell_cc
XR4C2 RST RWL4 BL2 BLB2 VDDI VSS id_cell_cc
XR4C3 RST RWL4 BL3 BLB3 VDDI VSS id_cell_cc
XR4C4 RST RWL4 BL4 BLB4 VDDI VSS id_cell_cc
XR4C5 RST RWL4 BL5 BLB5 VDDI VSS id_cell_cc
XR4C6 RST RWL4 BL6 BLB6 VDDI VSS id_cell_cc
XR4C7 RST RWL4 BL7 BLB7 VDDI VSS id_cell_cc
XR4C8 RST RWL4 BL8 BLB8 VDDI VSS id_cell_cc
XR4C9 RST RWL4 BL9 BLB9 VDDI VSS id_cell_cc
XR4C10 RST RWL4 BL10 BLB10 VDDI VSS id_cell_cc
XR4C11 RST RWL4 BL11 BLB11 VDDI VSS id_cell_cc
XR4C12 RST RWL4 BL12 BLB12 VDDI VSS id_cell_cc
XR4C13 RST RWL4 BL13 BLB13 VDDI VSS id_cell_cc
XR4C14 RST RWL4 BL14 BLB14 VDDI VSS id_cell_cc
XR4C15 RST RWL4 BL15 BLB15 VDDI VSS id_cell_cc

XR5C0 RST RWL5 BL0 BLB0 VDDI VSS id_cell_cc
XR5C1 RST RWL5 BL1 BLB1 VDDI VSS id_cell_cc
XR5C2 RST RWL5 BL2 BLB2 VDDI VSS id_cell_cc
XR5C3 RST RWL5 BL3 BLB3 VDDI VSS id_cell_cc
XR5C4 RST RWL5 BL4 BLB4 VDDI VSS id_cell_cc
XR5C5 RST RWL5 BL5 BLB5 VDDI VSS id_cell_cc
XR5C6 RST RWL5 BL6 BLB6 VDDI VSS id_cell_cc
XR5C7 RST RWL5 BL7 BLB7 VDDI VSS id_cell_cc
XR5C8 RST RWL5 BL8 BLB8 VDDI VSS id_cell_cc
XR5C9 RST RWL5 BL9 BLB9 VDDI VSS id_cell_cc
XR5C10 RST RWL5 BL10 BLB10 VDDI VSS id_cell_cc
XR5C11 RST RWL5 BL11 BLB11 VDDI VSS id_cell_cc
XR5C12 RST RWL5 BL12 BLB12 VDDI VSS id_cell_cc
XR5C13 RST RWL5 BL13 BLB13 VDDI VSS id_cell_cc
XR5C14 RST RWL5 BL14 BLB14 VDDI VSS id_cell_cc
XR5C15 RST RWL5 BL15 BLB15 VDDI VSS id_cell_cc

XR6C0 RST RWL6 BL0 BLB0 VDDI VSS id_cell_cc
XR6C1 RST RWL6 BL1 BLB1 VDDI VSS id_cell_cc
XR6C2 RST RWL6 BL2 BLB2 VDDI VSS id_cell_cc
XR6C3 RST RWL6 BL3 BLB3 VDDI VSS id_cell_cc
XR6C4 RST RWL6 BL4 BLB4 VDDI VSS id_cell_cc
XR6C5 RST RWL6 BL5 BLB5 VDDI VSS id_cell_cc
XR6C6 RST RWL6 BL6 BLB6 VDDI VSS id_cell_cc
XR6C7 RST RWL6 BL7 BLB7 VDDI VSS id_cell_cc
XR6C8 RST RWL6 BL8 BLB8 VDDI VSS id_cell_cc
XR6C9 RST RWL6 BL9 BLB9 VDDI VSS id_cell_cc
XR6C10 RST RWL6 BL10 BLB10 VDDI VSS id_cell_cc
XR6C11 RST RWL6 BL11 BLB11 VDDI VSS id_cell_cc
XR6C12 RST RWL6 BL12 BLB12 VDDI VSS id_cell_cc
XR6C13 RST RWL6 BL13 BLB13 VDDI VSS id_cell_cc
XR6C14 RST RWL6 BL14 BLB14 VDDI VSS id_cell_cc
XR6C15 RST RWL6 BL15 BLB15 VDDI VSS id_cell_cc

XR7C0 RST RWL7 BL0 BLB0 VDDI VSS id_cell_cc
XR7C1 RST RWL7 BL1 BLB1 VDDI VSS id_cell_cc
XR7C2 RST RWL7 BL2 BLB2 VDDI VSS id_cell_cc
XR7C3 RST RWL7 BL3 BLB3 VDDI VSS id_cell_cc
XR7C4 RST RWL7 BL4 BLB4 VDDI VSS id_cell_cc
XR7C5 RST RWL7 BL5 BLB5 VDDI VSS id_cell_cc
XR7C6 RST RWL7 BL6 BLB6 VDDI VSS id_cell_cc
XR7C7 RST RWL7 BL7 BLB7 VDDI VSS id_cell_cc
XR7C8 RST RWL7 BL8 BLB8 VDDI VSS id_cell_cc
XR7C9 RST RWL7 BL9 BLB9 VDDI VSS id_cell_cc
XR7C10 RST RWL7 BL10 BLB10 VDDI VSS id_cell_cc
XR7C11 RST RWL7 BL11 BLB11 VDDI VSS id_cell_cc
XR7C12 RST RWL7 BL12 BLB12 VDDI VSS id_cell_cc
XR7C13 RST RWL7 BL13 BLB13 VDDI VSS id_cell_cc
XR7C14 RST RWL7 BL14 BLB14 VDDI VSS id_cell_cc
XR7C15 RST RWL7 BL15 BLB15 VDDI VSS id_cell_cc

* Dummy rows above and below the core
* They sit on the column bit lines, so every BL and BLB sees ten cells.
XDTL VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDT0 VDDI VSS BL0 BLB0 VDDI VSS id_cell_cc
XDT1 VDDI VSS BL1 BLB1 VDDI VSS id_cell_cc
XDT2 VDDI VSS BL2 BLB2 VDDI VSS id_cell_cc
XDT3 VDDI VSS BL3 BLB3 VDDI VSS id_cell_cc
XDT4 VDDI VSS BL4 BLB4 VDDI VSS id_cell_cc
XDT5 VDDI VSS BL5 BLB5 VDDI VSS id_cell_cc
XDT6 VDDI VSS BL6 BLB6 VDDI VSS id_cell_cc
XDT7 VDDI VSS BL7 BLB7 VDDI VSS id_cell_cc
XDT8 VDDI VSS BL8 BLB8 VDDI VSS id_cell_cc
XDT9 VDDI VSS BL9 BLB9 VDDI VSS id_cell_cc
XDT10 VDDI VSS BL10 BLB10 VDDI VSS id_cell_cc
XDT11 VDDI VSS BL11 BLB11 VDDI VSS id_cell_cc
XDT12 VDDI VSS BL12 BLB12 VDDI VSS id_cell_cc
XDT13 VDDI VSS BL13 BLB13 VDDI VSS id_cell_cc
XDT14 VDDI VSS BL14 BLB14 VDDI VSS id_cell_cc
XDT15 VDDI VSS BL15 BLB15 VDDI VSS id_cell_cc
XDTR VDDI VSS VDDI VDDI VDDI VSS id_cell_cc

XDBL VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDB0 VDDI VSS BL0 BLB0 VDDI VSS id_cell_cc
XDB1 VDDI VSS BL1 BLB1 VDDI VSS id_cell_cc
XDB2 VDDI VSS BL2 BLB2 VDDI VSS id_cell_cc
XDB3 VDDI VSS BL3 BLB3 VDDI VSS id_cell_cc
XDB4 VDDI VSS BL4 BLB4 VDDI VSS id_cell_cc
XDB5 VDDI VSS BL5 BLB5 VDDI VSS id_cell_cc
XDB6 VDDI VSS BL6 BLB6 VDDI VSS id_cell_cc
XDB7 VDDI VSS BL7 BLB7 VDDI VSS id_cell_cc
XDB8 VDDI VSS BL8 BLB8 VDDI VSS id_cell_cc
XDB9 VDDI VSS BL9 BLB9 VDDI VSS id_cell_cc
XDB10 VDDI VSS BL10 BLB10 VDDI VSS id_cell_cc
XDB11 VDDI VSS BL11 BLB11 VDDI VSS id_cell_cc
XDB12 VDDI VSS BL12 BLB12 VDDI VSS id_cell_cc
XDB13 VDDI VSS BL13 BLB13 VDDI VSS id_cell_cc
XDB14 VDDI VSS BL14 BLB14 VDDI VSS id_cell_cc
XDB15 VDDI VSS BL15 BLB15 VDDI VSS id_cell_cc
XDBR VDDI VSS VDDI VDDI VDDI VSS id_cell_cc

* Dummy columns left and right of the core
XDL0 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL1 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL2 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL3 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL4 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL5 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL6 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDL7 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc

XDR0 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR1 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR2 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR3 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR4 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR5 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR6 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc
XDR7 VDDI VSS VDDI VDDI VDDI VSS id_cell_cc

.ends
