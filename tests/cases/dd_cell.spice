** a small netlist for tests of tadlo.ddoffset: two cells, M and N device lines
.subckt other A Y VDD VSS
MP Y A VDD VDD pmos_lvt l=20n nfin=1
.ends
.subckt ddet CK PRE INT CMP HIGH VDD VSS
*.PININFO CK:I PRE:I INT:I CMP:I HIGH:O VDD:B VSS:B
MKP CKB CK VDD VDD pmos_lvt l=20n nfin=2
NMKN CKB CK VSS VSS nmos_lvt l=20n nfin=2
MIA1 X CA S VSS nmos_lvt l=20n nfin=2
CA1 CA VSS {65f*cfac} m=1
CW1 CKB VSS {cwire} m=1
.ends
