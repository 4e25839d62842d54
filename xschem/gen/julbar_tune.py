import sys
from schgen import c, m, r, write

N, P = 'nfet_01v8', 'pfet_01v8'
NL, PL, NAT = 'nfet_01v8_lvt', 'pfet_01v8_lvt', 'nfet_03v3_nvt'
RU = 46

ports = [('io', 'VDD'), ('io', 'VSS'), ('in', 'VTUNE'), ('in', 'IB_TUNE'),
         ('in', 'SLEEP'), ('in', 'SLEEP_B'), ('out', 'ITUNE'), ('out', 'FAST'), ('out', 'IB_BASE')]

sections = [
 ('REFERENCE', [
  m('M1', N, 'IB_TUNE', 'IB_TUNE', 'VSS', 'VSS', 24, 3, 4, 'W/L 8 at 20 uA: VREF near 0.7 V'),
  m('M2', NAT, 'PT', 'IB_TUNE', 'SU0', 'VSS', 20, 0.9, 1, 'native: unit current (VREF - VGS)/R1'),
  m('M3', N, 'SU0', 'SLEEP_B', 'SU', 'VSS', 2, 0.15, 1, 'sleep switch, 1/8 of M8'),
  r('R1', 'SU', 'VSS', 1, 84.6, 'about 27.5k: 18 uA unit'),
  m('M4', PL, 'PT', 'PT', 'SP4', 'VDD', 20, 2, 4, 'unit pmos, L 2u'),
  r('R2', 'VDD', 'SP4', 2, RU, ''),
  m('M5', P, 'PT', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
 ]),
 ('NOISE FILTER', [
  r('R3', 'PT', 'PTF', 0.35, 1000, 'about 0.93 MOhm'),
  c('C1', 'PTF', 'VDD', 45, 45, '4 pF: 42 kHz corner with R3'),
  m('M6', P, 'PTF', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, 'L 0.5u: off leakage into PTF'),
 ]),
 ('FAST SETTLE', [
  m('M7', NAT, 'BOOST', 'IB_TUNE', 'BS0', 'VSS', 160, 0.9, 8, '8x replica of M2'),
  m('M8', N, 'BS0', 'FAST', 'BS', 'VSS', 16, 0.15, 4, ''),
  r('R4', 'BS', 'VSS', 8, 84.6, 'R1 / 8'),
  m('M9', PL, 'BOOST', 'BOOST', 'SPB', 'VDD', 160, 2, 32, '8x replica of M4'),
  r('R5', 'VDD', 'SPB', 16, RU, ''),
  m('M10', NL, 'BOOST', 'FAST', 'PTF', 'VSS', 10, 0.5, 2, 'lvt: strong at mid-rail'),
  m('M11', P, 'BOOST', 'FAST_B', 'PTF', 'VDD', 20, 0.5, 4, 'regular Vt, L 0.5u: off leakage'),
  m('M12', P, 'BOOST', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
 ]),
 ('FAST-SETTLE TIMER', [
  r('R6', 'SLEEP_B', 'DELAY', 0.35, 600, 'about 0.56 MOhm'),
  c('C2', 'DELAY', 'VSS', 16, 16, '0.5 pF: about 180 ns'),
  m('M13', N, 'DELAY', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M14', P, 'FA', 'SLEEP', 'VDD', 'VDD', 0.84, 0.5, 1, 'L 0.5u pmos: sleep leakage'),
  m('M15', P, 'FAST0', 'DELAY', 'FA', 'VDD', 0.84, 0.5, 1, ''),
  m('M16', N, 'FAST0', 'DELAY', 'VSS', 'VSS', 0.42, 0.5, 1, ''),
  m('M17', N, 'FAST0', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M18', P, 'FAST_B', 'FAST0', 'VDD', 'VDD', 0.84, 0.5, 1, ''),
  m('M19', N, 'FAST_B', 'FAST0', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M20', P, 'FAST', 'FAST_B', 'VDD', 'VDD', 1.68, 0.5, 1, ''),
  m('M21', N, 'FAST', 'FAST_B', 'VSS', 'VSS', 0.84, 0.15, 1, ''),
 ]),
 ('TAIL', [
  m('M22', PL, 'NX', 'PTF', 'SPX', 'VDD', 20, 2, 4, ''),
  r('R7', 'VDD', 'SPX', 2, RU, ''),
  m('M23', N, 'NX', 'NX', 'VSS', 'VSS', 4, 2, 2, ''),
  m('M24', N, 'NX', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M25', N, 'SA', 'NX', 'VSS', 'VSS', 14, 2, 7, '3.5x: keeps M27 on at VTUNE 0.2 V'),
 ]),
 ('DEGENERATED PAIR', [
  m('M26', P, 'DA', 'SLEEP', 'VDD', 'VDD', 20, 0.5, 4, 'cuts M27 in sleep'),
  m('M27', NAT, 'DA', 'VTUNE', 'SA', 'VSS', 80, 0.9, 4, 'native: SA follows VTUNE down to 0.2 V'),
  m('M28', NAT, 'FOLD', 'IB_TUNE', 'SB', 'VSS', 80, 0.9, 4, 'matches M27'),
  r('R8', 'SA', 'SB', 1, 17.23, 'about 5.6k: 100 uA/V with M27, M28'),
  r('R9', 'SB', 'VSS', 1, 23.69, 'about 7.7k: 70 uA in M28 at mid tune'),
 ]),
 ('BASE OUTPUT', [
  m('M34', PL, 'IB_BASE', 'PTF', 'SPBU', 'VDD', 40, 2, 8, '2 units: base reference of the loop, flatter than IB_LOOP'),
  r('R12', 'VDD', 'SPBU', 4, RU, ''),
  m('M35', N, 'IB_BASE', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, 'sinks the off leakage of M34 in sleep'),
 ]),
 ('FOLDED OUTPUT', [
  m('M29', PL, 'FOLD', 'PTF', 'SPF', 'VDD', 120, 2, 24, '6 units: 120 uA, L 2u flicker'),
  r('R10', 'VDD', 'SPF', 12, RU, ''),
  m('M30', PL, 'ITUNE', 'VC', 'FOLD', 'VDD', 40, 0.5, 8, 'cascode'),
  m('M31', N, 'FOLD', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M32', N, 'VC', 'NX', 'VSS', 'VSS', 4, 2, 2, ''),
  m('M33', PL, 'VC', 'VC', 'SPV', 'VDD', 2, 2, 1, 'keeps FOLD near VDD - 0.5 V'),
  r('R11', 'VDD', 'SPV', 1, 7.5, ''),
  c('C3', 'VC', 'VDD', 22, 22, ''),
 ]),
]
write(sys.argv[1], ports, sections)
