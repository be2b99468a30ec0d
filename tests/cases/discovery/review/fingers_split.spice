* fingers_split discovery case, sky130A, 1.8 V class
* ------------------------------------------------------------------------------
* fingers_split.spice    drv18 with one instance per output finger
* ------------------------------------------------------------------------------
* The pull-up is 160 instances of 0.5 um and the pull-down 52, the widths
* of drv18's output stage.

.subckt fingers_split 1 2 3 4 5

X1_000 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_001 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_002 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_003 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_004 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_005 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_006 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_007 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_008 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_009 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_010 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_011 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_012 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_013 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_014 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_015 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_016 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_017 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_018 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_019 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_020 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_021 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_022 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_023 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_024 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_025 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_026 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_027 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_028 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_029 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_030 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_031 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_032 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_033 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_034 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_035 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_036 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_037 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_038 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_039 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_040 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_041 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_042 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_043 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_044 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_045 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_046 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_047 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_048 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_049 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_050 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_051 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_052 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_053 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_054 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_055 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_056 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_057 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_058 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_059 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_060 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_061 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_062 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_063 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_064 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_065 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_066 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_067 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_068 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_069 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_070 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_071 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_072 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_073 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_074 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_075 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_076 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_077 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_078 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_079 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_080 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_081 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_082 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_083 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_084 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_085 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_086 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_087 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_088 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_089 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_090 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_091 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_092 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_093 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_094 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_095 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_096 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_097 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_098 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_099 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_100 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_101 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_102 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_103 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_104 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_105 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_106 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_107 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_108 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_109 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_110 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_111 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_112 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_113 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_114 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_115 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_116 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_117 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_118 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_119 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_120 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_121 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_122 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_123 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_124 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_125 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_126 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_127 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_128 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_129 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_130 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_131 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_132 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_133 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_134 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_135 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_136 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_137 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_138 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_139 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_140 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_141 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_142 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_143 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_144 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_145 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_146 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_147 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_148 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_149 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_150 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_151 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_152 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_153 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_154 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_155 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_156 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_157 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_158 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1
X1_159 2   n1  5   5   sky130_fd_pr__pfet_01v8    w=0.5  l=0.15  nf=1

X2_000 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_001 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_002 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_003 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_004 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_005 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_006 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_007 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_008 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_009 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_010 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_011 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_012 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_013 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_014 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_015 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_016 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_017 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_018 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_019 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_020 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_021 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_022 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_023 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_024 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_025 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_026 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_027 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_028 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_029 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_030 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_031 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_032 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_033 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_034 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_035 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_036 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_037 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_038 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_039 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_040 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_041 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_042 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_043 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_044 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_045 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_046 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_047 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_048 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_049 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_050 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1
X2_051 2   n2  3   3   sky130_fd_pr__nfet_01v8    w=0.5  l=0.15  nf=1

X3   n3  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=2    l=0.15  nf=2
X4   n3  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  nf=2

X5   n1  4   5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X6   n1  1   5   5   sky130_fd_pr__pfet_01v8_hvt  w=8    l=0.15  nf=2
X7   n1  4   n4  3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2
X8   n4  1   3   3   sky130_fd_pr__nfet_01v8_lvt  w=2    l=0.15  nf=2

X9   n5  4   5   5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X10  n2  n3  n5  5   sky130_fd_pr__pfet_01v8_lvt  w=5.4  l=0.35  nf=2
X11  n2  4   3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2
X12  n2  n3  3   3   sky130_fd_pr__nfet_01v8_lvt  w=1.3  l=0.15  nf=2

.ends fingers_split
