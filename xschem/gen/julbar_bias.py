import sys
from schgen import c, m, r, write

N, P = 'nfet_01v8', 'pfet_01v8'
NL, PL = 'nfet_01v8_lvt', 'pfet_01v8_lvt'
RU = 46        # unit degeneration resistor length, W=1: about 15 kOhm

ports = [('io', 'VDD'), ('io', 'VSS'), ('in', 'SLEEP'), ('in', 'SLEEP_B'),
         ('out', 'IB_LOOP'), ('out', 'IB_TUNE'), ('out', 'IB_DET'), ('out', 'IB_CMP')]

sections = [
 ('BETA MULTIPLIER', [
  m('M1', N, 'VN', 'VN', 'VSS', 'VSS', 4, 4, 1, 'L 4u: reference flicker noise'),
  m('M2', N, 'C2', 'VN', 'VR', 'VSS', 16, 4, 4, 'W 4x M1: K = 4'),
  m('M54', NL, 'VP', 'VN', 'C2', 'VSS', 32, 0.5, 8, 'self-cascode: M2 VDS fixed'),
  r('R1', 'VR', 'VSS', 1, 35.7, 'about 11.6k: 10 uA at tt'),
  m('M3', PL, 'C3', 'VP', 'SP3', 'VDD', 10, 2, 2, 'lvt: headroom at ss, 1.62 V'),
  m('M52', PL, 'VN', 'VP', 'C3', 'VDD', 40, 0.5, 8, 'self-cascode: M3 VSD fixed'),
  r('R3', 'VDD', 'SP3', 1, RU, 'about 15k: matches the output degeneration'),
  m('M4', PL, 'C4', 'VP', 'SP4', 'VDD', 10, 2, 2, 'unit pmos: 10 uA, L 2u'),
  m('M53', PL, 'VP', 'VP', 'C4', 'VDD', 40, 0.5, 8, 'as M52'),
  r('R4', 'VDD', 'SP4', 1, RU, ''),
 ]),
 ('START-UP', [
  m('M5', P, 'XE', 'SLEEP', 'VDD', 'VDD', 0.42, 0.15, 1, 'start-up off in sleep'),
  m('M6', P, 'START', 'VN', 'XE', 'VDD', 0.42, 2, 1, 'pull-up weakens as VN rises'),
  m('M7', N, 'START', 'VN', 'VSS', 'VSS', 1, 4, 1, 'senses the core current'),
  m('M8', N, 'VP', 'START', 'VSS', 'VSS', 0.42, 1, 1, 'L 1u: limits the start-up kick'),
  m('M9', N, 'START', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
 ]),
 ('POWER-DOWN', [
  m('M10', P, 'VP', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M11', N, 'VN', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M12', P, 'VPF', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, 'L 0.5u: off leakage into VPF'),
  m('M57', N, 'C3', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, 'sleep: no VDS on M52'),
  m('M58', P, 'C4', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M59', P, 'C2', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, 'sleep: no VDS on M54'),
  m('M60', P, 'C13', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M61', N, 'C17', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
 ]),
 ('NOISE FILTER', [
  r('R5', 'VP', 'VPF', 0.35, 1000, 'about 0.93 MOhm'),
  c('C1', 'VPF', 'VDD', 45, 45, '4 pF: 42 kHz corner with R5'),
 ]),
 ('FAST SETTLE', [
  m('M13', PL, 'C13', 'BOOST', 'SPB', 'VDD', 80, 2, 16, '8 units: replica of M4'),
  m('M55', PL, 'BOOST', 'BOOST', 'C13', 'VDD', 320, 0.5, 64, 'replica of M53'),
  r('R6', 'VDD', 'SPB', 8, RU, 'W 8x: R4 / 8'),
  m('M14', NL, 'BOOST', 'FAST', 'VPF', 'VSS', 20, 0.5, 4, 'lvt: strong at mid-rail'),
  m('M15', P, 'BOOST', 'FAST_B', 'VPF', 'VDD', 40, 0.5, 8, 'regular Vt, L 0.5u: off leakage'),
  m('M16', P, 'BOOST', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M17', PL, 'C17', 'VP', 'SPC', 'VDD', 10, 2, 2, 'unit copy of M4'),
  m('M56', PL, 'COPY', 'VP', 'C17', 'VDD', 40, 0.5, 8, ''),
  r('R7', 'VDD', 'SPC', 1, RU, ''),
  m('M18', N, 'COPY', 'COPY', 'SDC', 'VSS', 2, 1, 2, 'W 1u fingers as M21'),
  m('M19', N, 'SDC', 'VDD', 'VSS', 'VSS', 0.84, 0.15, 1, 'dummy of M22 at 1/8'),
  m('M20', N, 'COPY', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M21', N, 'BOOST', 'COPY', 'SINK', 'VSS', 16, 1, 16, '8x M18'),
  m('M22', N, 'SINK', 'FAST', 'VSS', 'VSS', 6.72, 0.15, 2, ''),
  m('M23', N, 'SINK', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
 ]),
 ('FAST-SETTLE TIMER', [
  m('M24', P, 'TA', 'SLEEP', 'VDD', 'VDD', 0.84, 0.5, 1, 'L 0.5u pmos: sleep leakage'),
  m('M25', P, 'ARM', 'START', 'TA', 'VDD', 0.84, 0.5, 1, ''),
  m('M26', N, 'ARM', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M27', N, 'ARM', 'START', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  r('R8', 'ARM', 'DELAY', 0.35, 550, 'about 0.51 MOhm'),
  c('C2', 'DELAY', 'VSS', 16, 16, '0.5 pF: about 220 ns'),
  m('M28', N, 'DELAY', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M29', P, 'FA', 'SLEEP', 'VDD', 'VDD', 0.84, 0.5, 1, ''),
  m('M30', P, 'FAST0', 'DELAY', 'FA', 'VDD', 0.84, 0.5, 1, ''),
  m('M31', N, 'FAST0', 'DELAY', 'VSS', 'VSS', 0.42, 0.5, 1, ''),
  m('M32', N, 'FAST0', 'SLEEP', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M33', P, 'FAST_B', 'FAST0', 'VDD', 'VDD', 0.84, 0.5, 1, ''),
  m('M34', N, 'FAST_B', 'FAST0', 'VSS', 'VSS', 0.42, 0.15, 1, ''),
  m('M35', P, 'FAST', 'FAST_B', 'VDD', 'VDD', 1.68, 0.5, 1, ''),
  m('M36', N, 'FAST', 'FAST_B', 'VSS', 'VSS', 0.84, 0.15, 1, ''),
 ]),
 ('CASCODE BIAS', [
  m('M49', N, 'VCAS', 'VN', 'VSS', 'VSS', 8, 4, 2, '2x M1: 20 uA'),
  m('M50', PL, 'VCAS', 'VCAS', 'SCB', 'VDD', 1.5, 2, 1, 'W 1.5u: main devices keep 0.35 V'),
  r('R13', 'VDD', 'SCB', 2, RU, ''),
  m('M51', P, 'VCAS', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, 'cascodes off in sleep'),
 ]),
 ('OUTPUTS', [
  m('M37', PL, 'DL', 'VPF', 'SL', 'VDD', 100, 2, 20, '10 units: 100 uA, L 2u flicker'),
  r('R9', 'VDD', 'SL', 10, RU, 'W 10x: 0.15 V at 100 uA'),
  m('M38', PL, 'IB_LOOP', 'VCAS', 'DL', 'VDD', 40, 1, 8, 'cascode and sleep switch, L 1u: off leakage'),
  m('M39', P, 'DL', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M40', PL, 'DT', 'VPF', 'ST', 'VDD', 20, 2, 4, '2 units: 20 uA'),
  r('R10', 'VDD', 'ST', 2, RU, ''),
  m('M41', PL, 'IB_TUNE', 'VCAS', 'DT', 'VDD', 8, 1, 2, ''),
  m('M42', P, 'DT', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M43', PL, 'DD', 'VPF', 'SD', 'VDD', 10, 2, 2, '1 unit: 10 uA'),
  r('R11', 'VDD', 'SD', 1, RU, ''),
  m('M44', PL, 'IB_DET', 'VCAS', 'DD', 'VDD', 4, 1, 1, ''),
  m('M45', P, 'DD', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
  m('M46', PL, 'DC', 'VPF', 'SC', 'VDD', 10, 2, 2, '1 unit: 10 uA'),
  r('R12', 'VDD', 'SC', 1, RU, ''),
  m('M47', PL, 'IB_CMP', 'VCAS', 'DC', 'VDD', 4, 1, 1, ''),
  m('M48', P, 'DC', 'SLEEP_B', 'VDD', 'VDD', 0.42, 0.5, 1, ''),
 ]),
]
write(sys.argv[1], ports, sections)
