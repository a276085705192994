# Own check (the kit decks miss it): every poly contact sits inside NPC, with licon.15 enclosure.
# Run: klayout -b -r npc_check.drc -rd input=ABS.gds -rd top_cell=CELL -rd report=ABS.lyrdb -rd npc_enc=0.1
source($input, $top_cell)
report("poly contact in NPC", $report)
deep
poly  = input(66, 20)
licon = input(66, 44)
npc   = input(95, 20)
diff  = input(65, 20)
tap   = input(65, 44)
enc = $npc_enc.to_f
poly_licon = licon.and(poly).not(diff).not(tap)
poly_licon.not(npc).output("npc.own.1", "poly licon not covered by NPC")
npc.enclosing(poly_licon, enc, euclidian).output("npc.own.2", "NPC enclosure of poly licon < #{enc} um (licon.15)")
# the last line: the run got here (-rd done=ABS; heliq.runs.run_tool fails a run without this file)
File.write($done, "done\n")
