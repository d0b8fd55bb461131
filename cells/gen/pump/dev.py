"""Device table of sscp (sub-sampling charge pump) for gen.py (run gen.py, not this file).

DEV: one row a device, in sheet order. Transistors: (kind, name, d, g, s, b, W, L, nf, mult) with kind
n = nfet_01v8, p = pfet_01v8, nl = nfet_01v8_lvt, pl = pfet_01v8_lvt; resistor (res_high_po_0p35):
('r', name, p, m, body, L, mult); capacitor (cap_mim_m3_1): ('c', name, c0, c1, W, L, MF).
Sizes in um, written as strings; a size named in P (below) is replaced by its value, so the shared sizes
are set in one place. The reason for each size is in the sheet text (txt_sscp.txt).
"""
WN, LN = '1', '0.5'     # signal NMOS mirror unit, 5 uA
WP, LP = '2', '0.5'     # signal PMOS mirror unit, 5 uA
DEV = [
 # enable
 ('n','MENN','enb','en','vss','vss','0.42','0.15',1,1),
 ('p','MENP','enb','en','vdd','vdd','0.84','0.15',1,1),
 ('n','MNPS','ib','en','nb','vss','0.42','0.15',1,1),
 ('n','MNPD','nb','enb','vss','vss','0.42','0.15',1,1),
 ('p','MPU1','pb','en','vdd','vdd','0.42','0.15',1,1),
 ('p','MPU2','pm','en','vdd','vdd','0.42','0.15',1,1),
 # bias
 ('n','MNIB','ib','ib','vss','vss','2','2',1,4),
 ('n','MNB','pb','nb','vss','vss','2','2',1,2),
 ('pl','MPB','pb','pb','vdd','vdd','8','1',1,2),
 ('pl','MPT1','s1','pb','vdd','vdd','8','1',1,2),
 ('pl','MPT2','s2','pb','vdd','vdd','8','1',1,2),
 # V-to-I
 ('pl','MP1','np','vsp','s1','vdd','RW','RL',1,1),
 ('pl','MP2','nn','vsn','s2','vdd','RW','RL',1,1),
 ('r','RDEG','s1','s2','vss','RLEN',1),
 ('pl','MPBN','vbn','pb','vdd','vdd','8','1',1,1),
 ('n','MNBN','vbn','vbn','vss','vss','BNW','BNL',1,1),
 ('n','MNBP','vbp','nb','vss','vss','2','2',1,1),
 ('pl','MPBP','vbp','vbp','vdd','vdd','BPW','BPL',1,1),
 ('n','MNDP','xp','np','vss','vss',WN,LN,1,2),
 ('n','MNDPC','np','vbn','xp','vss','CNW','CNL',1,2),
 ('n','MNC','xc','np','vss','vss',WN,LN,1,2),
 ('n','MNCC','pm','vbn','xc','vss','CNW','CNL',1,2),
 ('n','MNDN','xn','nn','vss','vss',WN,LN,1,2),
 ('n','MNDNC','nn','vbn','xn','vss','CNW','CNL',1,2),
 ('n','MNDO','xo','nn','vss','vss',WN,LN,1,1),
 ('n','MNDOC','d2','vbn','xo','vss','CNW','CNL',1,1),
 ('pl','MPD','yp','pm','vdd','vdd',WP,LP,1,2),
 ('pl','MPDC','pm','vbp','yp','vdd','CPW','CPL',1,2),
 ('pl','MPUP','yu','pm','vdd','vdd',WP,LP,1,1),
 ('pl','MPUPC','d1','vbp','yu','vdd','CPW','CPL',1,1),
 # steering switches
 ('pl','MSUPO','d1','pulb','xpo','vdd','SWP','0.35',1,1),
 ('pl','MEPO','xpo','enb','out','vdd','1','0.35',1,1),
 ('pl','MSUPD','d1','pul','xpd','vdd','SWP','0.35',1,1),
 ('pl','MEPD','xpd','enb','dump','vdd','1','0.35',1,1),
 ('n','MSDNO','d2','pul','xno','vss','SWN','0.15',1,1),
 ('n','MENO','xno','en','out','vss','1','0.15',1,1),
 ('n','MSDND','d2','pulb','xnd','vss','SWN','0.15',1,1),
 ('n','MEND','xnd','en','dump','vss','1','0.15',1,1),
 # dump follower
 ('pl','MPBT','vbt','pb','vdd','vdd','8','1',1,1),
 ('n','MNBT','vbt','vbt','vss','vss','4','1',1,1),
 ('n','MOT','ot','vbt','vss','vss','4','1',1,4),
 ('nl','MO1','oa','out','ot','vss','OW','OL',1,1),
 ('nl','MO2','dump','dump','ot','vss','OW','OL',1,1),
 ('pl','MOL1','oa','oa','vdd','vdd','OPW','OPL',1,1),
 ('pl','MOL2','dump','oa','vdd','vdd','OPW','OPL',1,1),
 ('pl','MQT','qt','pb','vdd','vdd','8','1',1,4),
 ('pl','MQ1','qa','out','qt','vdd','QW','QL',1,1),
 ('pl','MQ2','dump','dump','qt','vdd','QW','QL',1,1),
 ('n','MQL1','qa','qa','vss','vss','QNW','QNL',1,1),
 ('n','MQL2','dump','qa','vss','vss','QNW','QNL',1,1),
 ('c','CDMP','dump','vss','22','22',1),
]
# shared sizes (um): RW/RL the input pair MP1/MP2, RLEN the length of RDEG, CNW/CNL and CPW/CPL the NMOS and
# PMOS cascodes, BNW/BNL and BPW/BPL their bias diodes MNBN and MPBP, SWN/SWP the steering switches, OW/OL and
# OPW/OPL the NMOS-input dump follower (pair, loads), QW/QL and QNW/QNL the PMOS-input one (pair, loads)
P = dict(QW='8', QL='0.5', QNW='2', QNL='1', RW='10', RL='0.5', RLEN='27', SWN='0.42', SWP='0.84',
         OW='8', OL='0.5', OPW='4', OPL='1', BNW='0.42', BNL='2', BPW='1', BPL='1',
         CNW='1', CNL='0.3', CPW='2', CPL='0.35')
DEV = [tuple(P.get(x, x) if isinstance(x, str) else x for x in d) for d in DEV]
