* a small stand-in for the extracted array, with known wire capacitance
.subckt sram_array wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rrbl vdd vss
C0 rbl0 vss 6f
C1 rbl0 net_rbl0 6f
C2 rbl1 vss 6f
C3 rbl1 net_rbl1 6.01f
C4 rbl2 vss 6f
C5 rbl2 net_rbl2 6.02f
C6 rbl3 vss 6f
C7 rbl3 net_rbl3 6.03f
C8 rbl4 vss 6f
C9 rbl4 net_rbl4 6.04f
C10 rbl5 vss 6f
C11 rbl5 net_rbl5 6.05f
C12 rbl6 vss 6f
C13 rbl6 net_rbl6 6.06f
C14 rbl7 vss 6f
C15 rbl7 net_rbl7 6.07f
C16 rbl8 vss 6f
C17 rbl8 net_rbl8 6.08f
C18 rbl9 vss 6f
C19 rbl9 net_rbl9 6.09f
C20 rbl10 vss 6f
C21 rbl10 net_rbl10 6.1f
C22 rbl11 vss 6f
C23 rbl11 net_rbl11 6.11f
C24 rbl12 vss 6f
C25 rbl12 net_rbl12 6.12f
C26 rbl13 vss 6f
C27 rbl13 net_rbl13 6.13f
C28 rbl14 vss 6f
C29 rbl14 net_rbl14 6.14f
C30 rbl15 vss 6f
C31 rbl15 net_rbl15 6.15f
C32 wbl0 vss 6.5f
C33 wbl0 net_wbl0 6.5f
C34 wbl1 vss 6.5f
C35 wbl1 net_wbl1 6.51f
C36 wbl2 vss 6.5f
C37 wbl2 net_wbl2 6.52f
C38 wbl3 vss 6.5f
C39 wbl3 net_wbl3 6.53f
C40 wbl4 vss 6.5f
C41 wbl4 net_wbl4 6.54f
C42 wbl5 vss 6.5f
C43 wbl5 net_wbl5 6.55f
C44 wbl6 vss 6.5f
C45 wbl6 net_wbl6 6.56f
C46 wbl7 vss 6.5f
C47 wbl7 net_wbl7 6.57f
C48 wbl8 vss 6.5f
C49 wbl8 net_wbl8 6.58f
C50 wbl9 vss 6.5f
C51 wbl9 net_wbl9 6.59f
C52 wbl10 vss 6.5f
C53 wbl10 net_wbl10 6.6f
C54 wbl11 vss 6.5f
C55 wbl11 net_wbl11 6.61f
C56 wbl12 vss 6.5f
C57 wbl12 net_wbl12 6.62f
C58 wbl13 vss 6.5f
C59 wbl13 net_wbl13 6.63f
C60 wbl14 vss 6.5f
C61 wbl14 net_wbl14 6.64f
C62 wbl15 vss 6.5f
C63 wbl15 net_wbl15 6.65f
C64 wblb0 vss 6.75f
C65 wblb0 net_wblb0 6.75f
C66 wblb1 vss 6.75f
C67 wblb1 net_wblb1 6.76f
C68 wblb2 vss 6.75f
C69 wblb2 net_wblb2 6.77f
C70 wblb3 vss 6.75f
C71 wblb3 net_wblb3 6.78f
C72 wblb4 vss 6.75f
C73 wblb4 net_wblb4 6.79f
C74 wblb5 vss 6.75f
C75 wblb5 net_wblb5 6.8f
C76 wblb6 vss 6.75f
C77 wblb6 net_wblb6 6.81f
C78 wblb7 vss 6.75f
C79 wblb7 net_wblb7 6.82f
C80 wblb8 vss 6.75f
C81 wblb8 net_wblb8 6.83f
C82 wblb9 vss 6.75f
C83 wblb9 net_wblb9 6.84f
C84 wblb10 vss 6.75f
C85 wblb10 net_wblb10 6.85f
C86 wblb11 vss 6.75f
C87 wblb11 net_wblb11 6.86f
C88 wblb12 vss 6.75f
C89 wblb12 net_wblb12 6.87f
C90 wblb13 vss 6.75f
C91 wblb13 net_wblb13 6.88f
C92 wblb14 vss 6.75f
C93 wblb14 net_wblb14 6.89f
C94 wblb15 vss 6.75f
C95 wblb15 net_wblb15 6.9f
C96 rwl0 vss 11.5f
C97 rwl0 net_rwl0 11.5f
C98 rwl1 vss 11.5f
C99 rwl1 net_rwl1 11.51f
C100 rwl2 vss 11.5f
C101 rwl2 net_rwl2 11.52f
C102 rwl3 vss 11.5f
C103 rwl3 net_rwl3 11.53f
C104 rwl4 vss 11.5f
C105 rwl4 net_rwl4 11.54f
C106 rwl5 vss 11.5f
C107 rwl5 net_rwl5 11.55f
C108 rwl6 vss 11.5f
C109 rwl6 net_rwl6 11.56f
C110 rwl7 vss 11.5f
C111 rwl7 net_rwl7 11.57f
C112 rwl8 vss 11.5f
C113 rwl8 net_rwl8 11.58f
C114 rwl9 vss 11.5f
C115 rwl9 net_rwl9 11.59f
C116 rwl10 vss 11.5f
C117 rwl10 net_rwl10 11.6f
C118 rwl11 vss 11.5f
C119 rwl11 net_rwl11 11.61f
C120 rwl12 vss 11.5f
C121 rwl12 net_rwl12 11.62f
C122 rwl13 vss 11.5f
C123 rwl13 net_rwl13 11.63f
C124 rwl14 vss 11.5f
C125 rwl14 net_rwl14 11.64f
C126 rwl15 vss 11.5f
C127 rwl15 net_rwl15 11.65f
C128 wwl0 vss 13.5f
C129 wwl0 net_wwl0 13.5f
C130 wwl1 vss 13.5f
C131 wwl1 net_wwl1 13.51f
C132 wwl2 vss 13.5f
C133 wwl2 net_wwl2 13.52f
C134 wwl3 vss 13.5f
C135 wwl3 net_wwl3 13.53f
C136 wwl4 vss 13.5f
C137 wwl4 net_wwl4 13.54f
C138 wwl5 vss 13.5f
C139 wwl5 net_wwl5 13.55f
C140 wwl6 vss 13.5f
C141 wwl6 net_wwl6 13.56f
C142 wwl7 vss 13.5f
C143 wwl7 net_wwl7 13.57f
C144 wwl8 vss 13.5f
C145 wwl8 net_wwl8 13.58f
C146 wwl9 vss 13.5f
C147 wwl9 net_wwl9 13.59f
C148 wwl10 vss 13.5f
C149 wwl10 net_wwl10 13.6f
C150 wwl11 vss 13.5f
C151 wwl11 net_wwl11 13.61f
C152 wwl12 vss 13.5f
C153 wwl12 net_wwl12 13.62f
C154 wwl13 vss 13.5f
C155 wwl13 net_wwl13 13.63f
C156 wwl14 vss 13.5f
C157 wwl14 net_wwl14 13.64f
C158 wwl15 vss 13.5f
C159 wwl15 net_wwl15 13.65f
C160 rrbl vss 11.5f
C161 rwlr vss 24f
C162 rwlr rwl15 1.2e-15
X0 rbl0 rwl0 mid vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
