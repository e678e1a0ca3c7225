* Identifier array: 8 x 16 cells inside a ring of 52 dummy cells
.subckt id_array RST RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ VDDI VSS

* Core cells, bit c of word r is the Q of XR<r>C<c>
XR0C0 RST RWL0 BL0 BLB0 VDDI VSS id_cell
XR0C1 RST RWL0 BL1 BLB1 VDDI VSS id_cell
XR0C2 RST RWL0 BL2 BLB2 VDDI VSS id_cell
XR0C3 RST RWL0 BL3 BLB3 VDDI VSS id_cell
XR0C4 RST RWL0 BL4 BLB4 VDDI VSS id_cell
XR0C5 RST RWL0 BL5 BLB5 VDDI VSS id_cell
XR0C6 RST RWL0 BL6 BLB6 VDDI VSS id_cell
XR0C7 RST RWL0 BL7 BLB7 VDDI VSS id_cell
XR0C8 RST RWL0 BL8 BLB8 VDDI VSS id_cell
XR0C9 RST RWL0 BL9 BLB9 VDDI VSS id_cell
XR0C10 RST RWL0 BL10 BLB10 VDDI VSS id_cell
XR0C11 RST RWL0 BL11 BLB11 VDDI VSS id_cell
XR0C12 RST RWL0 BL12 BLB12 VDDI VSS id_cell
XR0C13 RST RWL0 BL13 BLB13 VDDI VSS id_cell
XR0C14 RST RWL0 BL14 BLB14 VDDI VSS id_cell
XR0C15 RST RWL0 BL15 BLB15 VDDI VSS id_cell

XR1C0 RST RWL1 BL0 BLB0 VDDI VSS id_cell
XR1C1 RST RWL1 BL1 BLB1 VDDI VSS id_cell
XR1C2 RST RWL1 BL2 BLB2 VDDI VSS id_cell
XR1C3 RST RWL1 BL3 BLB3 VDDI VSS id_cell
XR1C4 RST RWL1 BL4 BLB4 VDDI VSS id_cell
XR1C5 RST RWL1 BL5 BLB5 VDDI VSS id_cell
XR1C6 RST RWL1 BL6 BLB6 VDDI VSS id_cell
XR1C7 RST RWL1 BL7 BLB7 VDDI VSS id_cell
XR1C8 RST RWL1 BL8 BLB8 VDDI VSS id_cell
XR1C9 RST RWL1 BL9 BLB9 VDDI VSS id_cell
XR1C10 RST RWL1 BL10 BLB10 VDDI VSS id_cell
XR1C11 RST RWL1 BL11 BLB11 VDDI VSS id_cell
XR1C12 RST RWL1 BL12 BLB12 VDDI VSS id_cell
XR1C13 RST RWL1 BL13 BLB13 VDDI VSS id_cell
XR1C14 RST RWL1 BL14 BLB14 VDDI VSS id_cell
XR1C15 RST RWL1 BL15 BLB15 VDDI VSS id_cell

XR2C0 RST RWL2 BL0 BLB0 VDDI VSS id_cell
XR2C1 RST RWL2 BL1 BLB1 VDDI VSS id_cell
XR2C2 RST RWL2 BL2 BLB2 VDDI VSS id_cell
XR2C3 RST RWL2 BL3 BLB3 VDDI VSS id_cell
XR2C4 RST RWL2 BL4 BLB4 VDDI VSS id_cell
XR2C5 RST RWL2 BL5 BLB5 VDDI VSS id_cell
XR2C6 RST RWL2 BL6 BLB6 VDDI VSS id_cell
XR2C7 RST RWL2 BL7 BLB7 VDDI VSS id_cell
XR2C8 RST RWL2 BL8 BLB8 VDDI VSS id_cell
XR2C9 RST RWL2 BL9 BLB9 VDDI VSS id_cell
XR2C10 RST RWL2 BL10 BLB10 VDDI VSS id_cell
XR2C11 RST RWL2 BL11 BLB11 VDDI VSS id_cell
XR2C12 RST RWL2 BL12 BLB12 VDDI VSS id_cell
XR2C13 RST RWL2 BL13 BLB13 VDDI VSS id_cell
XR2C14 RST RWL2 BL14 BLB14 VDDI VSS id_cell
XR2C15 RST RWL2 BL15 BLB15 VDDI VSS id_cell

XR3C0 RST RWL3 BL0 BLB0 VDDI VSS id_cell
XR3C1 RST RWL3 BL1 BLB1 VDDI VSS id_cell
XR3C2 RST RWL3 BL2 BLB2 VDDI VSS id_cell
XR3C3 RST RWL3 BL3 BLB3 VDDI VSS id_cell
XR3C4 RST RWL3 BL4 BLB4 VDDI VSS id_cell
XR3C5 RST RWL3 BL5 BLB5 VDDI VSS id_cell
XR3C6 RST RWL3 BL6 BLB6 VDDI VSS id_cell
XR3C7 RST RWL3 BL7 BLB7 VDDI VSS id_cell
XR3C8 RST RWL3 BL8 BLB8 VDDI VSS id_cell
XR3C9 RST RWL3 BL9 BLB9 VDDI VSS id_cell
XR3C10 RST RWL3 BL10 BLB10 VDDI VSS id_cell
XR3C11 RST RWL3 BL11 BLB11 VDDI VSS id_cell
XR3C12 RST RWL3 BL12 BLB12 VDDI VSS id_cell
XR3C13 RST RWL3 BL13 BLB13 VDDI VSS id_cell
XR3C14 RST RWL3 BL14 BLB14 VDDI VSS id_cell
XR3C15 RST RWL3 BL15 BLB15 VDDI VSS id_cell

XR4C0 RST RWL4 BL0 BLB0 VDDI VSS id_cell
XR4C1 RST RWL4 BL1 BLB1 VDDI VSS id_cell
XR4C2 RST RWL4 BL2 BLB2 VDDI VSS id_cell
XR4C3 RST RWL4 BL3 BLB3 VDDI VSS id_cell
XR4C4 RST RWL4 BL4 BLB4 VDDI VSS id_cell
XR4C5 RST RWL4 BL5 BLB5 VDDI VSS id_cell
XR4C6 RST RWL4 BL6 BLB6 VDDI VSS id_cell
XR4C7 RST RWL4 BL7 BLB7 VDDI VSS id_cell
XR4C8 RST RWL4 BL8 BLB8 VDDI VSS id_cell
XR4C9 RST RWL4 BL9 BLB9 VDDI VSS id_cell
XR4C10 RST RWL4 BL10 BLB10 VDDI VSS id_cell
XR4C11 RST RWL4 BL11 BLB11 VDDI VSS id_cell
XR4C12 RST RWL4 BL12 BLB12 VDDI VSS id_cell
XR4C13 RST RWL4 BL13 BLB13 VDDI VSS id_cell
XR4C14 RST RWL4 BL14 BLB14 VDDI VSS id_cell
XR4C15 RST RWL4 BL15 BLB15 VDDI VSS id_cell

XR5C0 RST RWL5 BL0 BLB0 VDDI VSS id_cell
XR5C1 RST RWL5 BL1 BLB1 VDDI VSS id_cell
XR5C2 RST RWL5 BL2 BLB2 VDDI VSS id_cell
XR5C3 RST RWL5 BL3 BLB3 VDDI VSS id_cell
XR5C4 RST RWL5 BL4 BLB4 VDDI VSS id_cell
XR5C5 RST RWL5 BL5 BLB5 VDDI VSS id_cell
XR5C6 RST RWL5 BL6 BLB6 VDDI VSS id_cell
XR5C7 RST RWL5 BL7 BLB7 VDDI VSS id_cell
XR5C8 RST RWL5 BL8 BLB8 VDDI VSS id_cell
XR5C9 RST RWL5 BL9 BLB9 VDDI VSS id_cell
XR5C10 RST RWL5 BL10 BLB10 VDDI VSS id_cell
XR5C11 RST RWL5 BL11 BLB11 VDDI VSS id_cell
XR5C12 RST RWL5 BL12 BLB12 VDDI VSS id_cell
XR5C13 RST RWL5 BL13 BLB13 VDDI VSS id_cell
XR5C14 RST RWL5 BL14 BLB14 VDDI VSS id_cell
XR5C15 RST RWL5 BL15 BLB15 VDDI VSS id_cell

XR6C0 RST RWL6 BL0 BLB0 VDDI VSS id_cell
XR6C1 RST RWL6 BL1 BLB1 VDDI VSS id_cell
XR6C2 RST RWL6 BL2 BLB2 VDDI VSS id_cell
XR6C3 RST RWL6 BL3 BLB3 VDDI VSS id_cell
XR6C4 RST RWL6 BL4 BLB4 VDDI VSS id_cell
XR6C5 RST RWL6 BL5 BLB5 VDDI VSS id_cell
XR6C6 RST RWL6 BL6 BLB6 VDDI VSS id_cell
XR6C7 RST RWL6 BL7 BLB7 VDDI VSS id_cell
XR6C8 RST RWL6 BL8 BLB8 VDDI VSS id_cell
XR6C9 RST RWL6 BL9 BLB9 VDDI VSS id_cell
XR6C10 RST RWL6 BL10 BLB10 VDDI VSS id_cell
XR6C11 RST RWL6 BL11 BLB11 VDDI VSS id_cell
XR6C12 RST RWL6 BL12 BLB12 VDDI VSS id_cell
XR6C13 RST RWL6 BL13 BLB13 VDDI VSS id_cell
XR6C14 RST RWL6 BL14 BLB14 VDDI VSS id_cell
XR6C15 RST RWL6 BL15 BLB15 VDDI VSS id_cell

XR7C0 RST RWL7 BL0 BLB0 VDDI VSS id_cell
XR7C1 RST RWL7 BL1 BLB1 VDDI VSS id_cell
XR7C2 RST RWL7 BL2 BLB2 VDDI VSS id_cell
XR7C3 RST RWL7 BL3 BLB3 VDDI VSS id_cell
XR7C4 RST RWL7 BL4 BLB4 VDDI VSS id_cell
XR7C5 RST RWL7 BL5 BLB5 VDDI VSS id_cell
XR7C6 RST RWL7 BL6 BLB6 VDDI VSS id_cell
XR7C7 RST RWL7 BL7 BLB7 VDDI VSS id_cell
XR7C8 RST RWL7 BL8 BLB8 VDDI VSS id_cell
XR7C9 RST RWL7 BL9 BLB9 VDDI VSS id_cell
XR7C10 RST RWL7 BL10 BLB10 VDDI VSS id_cell
XR7C11 RST RWL7 BL11 BLB11 VDDI VSS id_cell
XR7C12 RST RWL7 BL12 BLB12 VDDI VSS id_cell
XR7C13 RST RWL7 BL13 BLB13 VDDI VSS id_cell
XR7C14 RST RWL7 BL14 BLB14 VDDI VSS id_cell
XR7C15 RST RWL7 BL15 BLB15 VDDI VSS id_cell

* Dummy rows above and below the core
* They sit on the column bit lines, so every BL and BLB sees ten cells.
XDTL VDDI VSS VDDI VDDI VDDI VSS id_cell
XDT0 VDDI VSS BL0 BLB0 VDDI VSS id_cell
XDT1 VDDI VSS BL1 BLB1 VDDI VSS id_cell
XDT2 VDDI VSS BL2 BLB2 VDDI VSS id_cell
XDT3 VDDI VSS BL3 BLB3 VDDI VSS id_cell
XDT4 VDDI VSS BL4 BLB4 VDDI VSS id_cell
XDT5 VDDI VSS BL5 BLB5 VDDI VSS id_cell
XDT6 VDDI VSS BL6 BLB6 VDDI VSS id_cell
XDT7 VDDI VSS BL7 BLB7 VDDI VSS id_cell
XDT8 VDDI VSS BL8 BLB8 VDDI VSS id_cell
XDT9 VDDI VSS BL9 BLB9 VDDI VSS id_cell
XDT10 VDDI VSS BL10 BLB10 VDDI VSS id_cell
XDT11 VDDI VSS BL11 BLB11 VDDI VSS id_cell
XDT12 VDDI VSS BL12 BLB12 VDDI VSS id_cell
XDT13 VDDI VSS BL13 BLB13 VDDI VSS id_cell
XDT14 VDDI VSS BL14 BLB14 VDDI VSS id_cell
XDT15 VDDI VSS BL15 BLB15 VDDI VSS id_cell
XDTR VDDI VSS VDDI VDDI VDDI VSS id_cell

XDBL VDDI VSS VDDI VDDI VDDI VSS id_cell
XDB0 VDDI VSS BL0 BLB0 VDDI VSS id_cell
XDB1 VDDI VSS BL1 BLB1 VDDI VSS id_cell
XDB2 VDDI VSS BL2 BLB2 VDDI VSS id_cell
XDB3 VDDI VSS BL3 BLB3 VDDI VSS id_cell
XDB4 VDDI VSS BL4 BLB4 VDDI VSS id_cell
XDB5 VDDI VSS BL5 BLB5 VDDI VSS id_cell
XDB6 VDDI VSS BL6 BLB6 VDDI VSS id_cell
XDB7 VDDI VSS BL7 BLB7 VDDI VSS id_cell
XDB8 VDDI VSS BL8 BLB8 VDDI VSS id_cell
XDB9 VDDI VSS BL9 BLB9 VDDI VSS id_cell
XDB10 VDDI VSS BL10 BLB10 VDDI VSS id_cell
XDB11 VDDI VSS BL11 BLB11 VDDI VSS id_cell
XDB12 VDDI VSS BL12 BLB12 VDDI VSS id_cell
XDB13 VDDI VSS BL13 BLB13 VDDI VSS id_cell
XDB14 VDDI VSS BL14 BLB14 VDDI VSS id_cell
XDB15 VDDI VSS BL15 BLB15 VDDI VSS id_cell
XDBR VDDI VSS VDDI VDDI VDDI VSS id_cell

* Dummy columns left and right of the core
XDL0 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL1 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL2 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL3 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL4 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL5 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL6 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDL7 VDDI VSS VDDI VDDI VDDI VSS id_cell

XDR0 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR1 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR2 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR3 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR4 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR5 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR6 VDDI VSS VDDI VDDI VDDI VSS id_cell
XDR7 VDDI VSS VDDI VDDI VDDI VSS id_cell

.ends
