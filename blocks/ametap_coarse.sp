* ametap_coarse: NAND coarse delay line, 24 elements, thermometer code c0..c23 (code c sets
* bits 0..c-1; delay rises with c). Element j: forward f(j+1) = NAND(f(j), en_j),
* turn-back b(j) = NAND(f(j), sel_j), return r(j) = NAND(b(j), r(j+1)); en_j = c_j, sel_j = not c_j.
* Path at code c: f0 -> .. -> f(c) -> b(c) -> r(c) -> .. -> r0: 2c+2 NAND inversions, so
* out = r0 has the polarity of in. Element 23 always turns back (sel tied to vdd) and has no
* forward NAND, so an all-ones word still passes edges; c23 is a port with no load inside.
* Make-before-break: sel_j comes from one skewed inverter per element, fast rise (strong
* pmos), slow fall (narrow long-L nmos), so on an upward step en_j rises and element j+1
* settles before sel_j falls, and on a downward step sel_j rises within one NAND delay.
* NAND sizing (schematic coarse-line runs, doc/notes/coarse-step.md): forward and return NANDs
* nmos 1.6u (stacked), pmos 1.2u, ng=2 (shared drains); the step is self-loaded, so wider gives
* little. The path input drives the nmos next to the output. Turn-back NANDs 0.8u/0.6u: on the
* path once per code, light load on f(j). Return NAND 0 2.4u/1.8u drives the fine stage input.
* Select inverter: pmos 0.6u for a fast rise; nmos 0.15u x 1.6u long for a slow fall (1u gave 3.6 NAND delays at tt, glitch bench).
.subckt ametap_coarse in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 vdd vss
* element 0
XPF0a f1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF0b f1 c0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF0a f1 in nF0 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF0b nF0 c0 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS0 s0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS0 s0 c0 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB0a b0 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND: on the path once per code; sized with the step in mind
XPB0b b0 s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB0a b0 in nB0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB0b nB0 s0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR0a out r1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 $ return NAND 0: drives the fine stage-1 input (~20 fF), 1.5x
XPR0b out b0 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2
XNR0a out r1 nR0 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR0b nR0 b0 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2
Cwr0 out vss 0.5f $ estimated wire, return node, one element pitch
* element 1
XPF1a f2 f1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF1b f2 c1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF1a f2 f1 nF1 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF1b nF1 c1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS1 s1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS1 s1 c1 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB1a b1 f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB1b b1 s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB1a b1 f1 nB1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB1b nB1 s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR1a r1 r2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR1b r1 b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR1a r1 r2 nR1 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR1b nR1 b1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf2 f2 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr1 r1 vss 0.5f $ estimated wire, return node, one element pitch
* element 2
XPF2a f3 f2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF2b f3 c2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF2a f3 f2 nF2 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF2b nF2 c2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS2 s2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS2 s2 c2 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB2a b2 f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB2b b2 s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB2a b2 f2 nB2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB2b nB2 s2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR2a r2 r3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR2b r2 b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR2a r2 r3 nR2 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR2b nR2 b2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf3 f3 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr2 r2 vss 0.5f $ estimated wire, return node, one element pitch
* element 3
XPF3a f4 f3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF3b f4 c3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF3a f4 f3 nF3 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF3b nF3 c3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS3 s3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS3 s3 c3 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB3a b3 f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB3b b3 s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB3a b3 f3 nB3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB3b nB3 s3 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR3a r3 r4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR3b r3 b3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR3a r3 r4 nR3 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR3b nR3 b3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf4 f4 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr3 r3 vss 0.5f $ estimated wire, return node, one element pitch
* element 4
XPF4a f5 f4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF4b f5 c4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF4a f5 f4 nF4 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF4b nF4 c4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS4 s4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS4 s4 c4 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB4a b4 f4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB4b b4 s4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB4a b4 f4 nB4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB4b nB4 s4 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR4a r4 r5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR4b r4 b4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR4a r4 r5 nR4 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR4b nR4 b4 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf5 f5 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr4 r4 vss 0.5f $ estimated wire, return node, one element pitch
* element 5
XPF5a f6 f5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF5b f6 c5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF5a f6 f5 nF5 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF5b nF5 c5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS5 s5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS5 s5 c5 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB5a b5 f5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB5b b5 s5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB5a b5 f5 nB5 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB5b nB5 s5 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR5a r5 r6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR5b r5 b5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR5a r5 r6 nR5 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR5b nR5 b5 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf6 f6 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr5 r5 vss 0.5f $ estimated wire, return node, one element pitch
* element 6
XPF6a f7 f6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF6b f7 c6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF6a f7 f6 nF6 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF6b nF6 c6 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS6 s6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS6 s6 c6 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB6a b6 f6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB6b b6 s6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB6a b6 f6 nB6 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB6b nB6 s6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR6a r6 r7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR6b r6 b6 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR6a r6 r7 nR6 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR6b nR6 b6 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf7 f7 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr6 r6 vss 0.5f $ estimated wire, return node, one element pitch
* element 7
XPF7a f8 f7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF7b f8 c7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF7a f8 f7 nF7 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF7b nF7 c7 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS7 s7 c7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS7 s7 c7 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB7a b7 f7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB7b b7 s7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB7a b7 f7 nB7 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB7b nB7 s7 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR7a r7 r8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR7b r7 b7 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR7a r7 r8 nR7 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR7b nR7 b7 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf8 f8 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr7 r7 vss 0.5f $ estimated wire, return node, one element pitch
* element 8
XPF8a f9 f8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF8b f9 c8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF8a f9 f8 nF8 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF8b nF8 c8 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS8 s8 c8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS8 s8 c8 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB8a b8 f8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB8b b8 s8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB8a b8 f8 nB8 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB8b nB8 s8 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR8a r8 r9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR8b r8 b8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR8a r8 r9 nR8 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR8b nR8 b8 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf9 f9 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr8 r8 vss 0.5f $ estimated wire, return node, one element pitch
* element 9
XPF9a f10 f9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF9b f10 c9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF9a f10 f9 nF9 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF9b nF9 c9 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS9 s9 c9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS9 s9 c9 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB9a b9 f9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB9b b9 s9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB9a b9 f9 nB9 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB9b nB9 s9 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR9a r9 r10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR9b r9 b9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR9a r9 r10 nR9 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR9b nR9 b9 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf10 f10 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr9 r9 vss 0.5f $ estimated wire, return node, one element pitch
* element 10
XPF10a f11 f10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF10b f11 c10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF10a f11 f10 nF10 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF10b nF10 c10 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS10 s10 c10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS10 s10 c10 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB10a b10 f10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB10b b10 s10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB10a b10 f10 nB10 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB10b nB10 s10 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR10a r10 r11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR10b r10 b10 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR10a r10 r11 nR10 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR10b nR10 b10 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf11 f11 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr10 r10 vss 0.5f $ estimated wire, return node, one element pitch
* element 11
XPF11a f12 f11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF11b f12 c11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF11a f12 f11 nF11 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF11b nF11 c11 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS11 s11 c11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS11 s11 c11 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB11a b11 f11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB11b b11 s11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB11a b11 f11 nB11 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB11b nB11 s11 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR11a r11 r12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR11b r11 b11 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR11a r11 r12 nR11 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR11b nR11 b11 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf12 f12 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr11 r11 vss 0.5f $ estimated wire, return node, one element pitch
* element 12
XPF12a f13 f12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF12b f13 c12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF12a f13 f12 nF12 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF12b nF12 c12 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS12 s12 c12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS12 s12 c12 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB12a b12 f12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB12b b12 s12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB12a b12 f12 nB12 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB12b nB12 s12 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR12a r12 r13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR12b r12 b12 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR12a r12 r13 nR12 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR12b nR12 b12 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf13 f13 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr12 r12 vss 0.5f $ estimated wire, return node, one element pitch
* element 13
XPF13a f14 f13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF13b f14 c13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF13a f14 f13 nF13 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF13b nF13 c13 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS13 s13 c13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS13 s13 c13 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB13a b13 f13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB13b b13 s13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB13a b13 f13 nB13 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB13b nB13 s13 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR13a r13 r14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR13b r13 b13 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR13a r13 r14 nR13 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR13b nR13 b13 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf14 f14 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr13 r13 vss 0.5f $ estimated wire, return node, one element pitch
* element 14
XPF14a f15 f14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF14b f15 c14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF14a f15 f14 nF14 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF14b nF14 c14 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS14 s14 c14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS14 s14 c14 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB14a b14 f14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB14b b14 s14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB14a b14 f14 nB14 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB14b nB14 s14 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR14a r14 r15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR14b r14 b14 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR14a r14 r15 nR14 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR14b nR14 b14 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf15 f15 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr14 r14 vss 0.5f $ estimated wire, return node, one element pitch
* element 15
XPF15a f16 f15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF15b f16 c15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF15a f16 f15 nF15 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF15b nF15 c15 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS15 s15 c15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS15 s15 c15 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB15a b15 f15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB15b b15 s15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB15a b15 f15 nB15 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB15b nB15 s15 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR15a r15 r16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR15b r15 b15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR15a r15 r16 nR15 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR15b nR15 b15 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf16 f16 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr15 r15 vss 0.5f $ estimated wire, return node, one element pitch
* element 16
XPF16a f17 f16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF16b f17 c16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF16a f17 f16 nF16 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF16b nF16 c16 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS16 s16 c16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS16 s16 c16 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB16a b16 f16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB16b b16 s16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB16a b16 f16 nB16 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB16b nB16 s16 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR16a r16 r17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR16b r16 b16 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR16a r16 r17 nR16 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR16b nR16 b16 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf17 f17 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr16 r16 vss 0.5f $ estimated wire, return node, one element pitch
* element 17
XPF17a f18 f17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF17b f18 c17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF17a f18 f17 nF17 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF17b nF17 c17 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS17 s17 c17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS17 s17 c17 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB17a b17 f17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB17b b17 s17 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB17a b17 f17 nB17 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB17b nB17 s17 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR17a r17 r18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR17b r17 b17 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR17a r17 r18 nR17 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR17b nR17 b17 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf18 f18 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr17 r17 vss 0.5f $ estimated wire, return node, one element pitch
* element 18
XPF18a f19 f18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF18b f19 c18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF18a f19 f18 nF18 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF18b nF18 c18 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS18 s18 c18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS18 s18 c18 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB18a b18 f18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB18b b18 s18 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB18a b18 f18 nB18 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB18b nB18 s18 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR18a r18 r19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR18b r18 b18 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR18a r18 r19 nR18 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR18b nR18 b18 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf19 f19 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr18 r18 vss 0.5f $ estimated wire, return node, one element pitch
* element 19
XPF19a f20 f19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF19b f20 c19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF19a f20 f19 nF19 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF19b nF19 c19 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS19 s19 c19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS19 s19 c19 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB19a b19 f19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB19b b19 s19 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB19a b19 f19 nB19 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB19b nB19 s19 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR19a r19 r20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR19b r19 b19 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR19a r19 r20 nR19 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR19b nR19 b19 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf20 f20 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr19 r19 vss 0.5f $ estimated wire, return node, one element pitch
* element 20
XPF20a f21 f20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF20b f21 c20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF20a f21 f20 nF20 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF20b nF20 c20 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS20 s20 c20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS20 s20 c20 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB20a b20 f20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB20b b20 s20 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB20a b20 f20 nB20 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB20b nB20 s20 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR20a r20 r21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR20b r20 b20 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR20a r20 r21 nR20 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR20b nR20 b20 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf21 f21 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr20 r20 vss 0.5f $ estimated wire, return node, one element pitch
* element 21
XPF21a f22 f21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF21b f22 c21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF21a f22 f21 nF21 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF21b nF21 c21 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS21 s21 c21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS21 s21 c21 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB21a b21 f21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB21b b21 s21 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB21a b21 f21 nB21 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB21b nB21 s21 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR21a r21 r22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR21b r21 b21 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR21a r21 r22 nR21 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR21b nR21 b21 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf22 f22 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr21 r21 vss 0.5f $ estimated wire, return node, one element pitch
* element 22
XPF22a f23 f22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ forward NAND, sets the step with the return NAND
XPF22b f23 c22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNF22a f23 f22 nF22 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNF22b nF22 c22 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
XPS22 s22 c22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sel fast rise: wins the return race on a downward step
XNS22 s22 c22 vss vss sg13_lv_nmos w=0.15u l=1.6u ng=1 $ sel slow fall (long L): >= 4 NAND delays after en rises
XPB22a b22 f22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND
XPB22b b22 s22 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB22a b22 f22 nB22 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB22b nB22 s22 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR22a r22 r23 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND
XPR22b r22 b22 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR22a r22 r23 nR22 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR22b nR22 b22 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwf23 f23 vss 0.5f $ estimated wire, forward node, one element pitch
Cwr22 r22 vss 0.5f $ estimated wire, return node, one element pitch
* element 23
XPB23a b23 f23 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ turn-back NAND (sel tied high: always turns back)
XPB23b b23 vdd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XNB23a b23 f23 nB23 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair, wider than the pmos; turn-back at 0.8u: shorter constant delay, small extra load on f(j)
XNB23b nB23 vdd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XPR23a r23 vdd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ return NAND (r24 tied high)
XPR23b r23 b23 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=2
XNR23a r23 vdd nR23 vss sg13_lv_nmos w=1.6u l=0.13u ng=2 $ series pair, wider than the pmos: balances the stacked fall
XNR23b nR23 b23 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2
Cwr23 r23 vss 0.5f $ estimated wire, return node, one element pitch
.ends ametap_coarse
