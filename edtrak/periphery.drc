# Periphery rules that the kit's deck leaves out
#
# Run by edtrak/periphery.py, which passes input, report, top and the two
# distances from the rule table (hvntm_space and implant_enclosure, in um).

source($input, $top)
report("Edtrak periphery rules", $report)
deep

hvntm_space = $hvntm_space.to_f
implant_enclosure = $implant_enclosure.to_f
if hvntm_space <= 0 || implant_enclosure <= 0
  raise "periphery.drc needs positive hvntm_space and implant_enclosure"
end

# Read layers
diff = polygons(65, 20)
tap = polygons(65, 44)
nsdm = polygons(93, 44)
psdm = polygons(94, 20)
hvi = polygons(75, 20)
hvntm = polygons(125, 20)

# Split diffusion and taps by implant
pdiff = diff & psdm
ndiff = diff & nsdm
ptap = tap & psdm
ntap = tap & nsdm
hv_ndiff = ndiff & hvi

# Keep HVNTM off p diffusion and p taps
(hvntm & ptap).output("hvntm.6a", "HVNTM overlaps a p tap")
hvntm.separation(ptap, hvntm_space, euclidian).output("hvntm.6a", "HVNTM to p tap under the rule")
(hvntm & pdiff).output("hvntm.5", "HVNTM overlaps p diffusion")
hvntm.separation(pdiff, hvntm_space, euclidian).output("hvntm.5", "HVNTM to p diffusion under the rule")

# Cover thick-oxide n diffusion with HVNTM, inside HVI
hv_ndiff.not(hvntm).output("hvntm.3", "thick-oxide n diffusion outside HVNTM")
hvntm.enclosing(hv_ndiff, hvntm_space, euclidian).output("hvntm.3", "HVNTM enclosure of n diffusion under the rule")
hvntm.not(hvi).output("hvntm.10", "HVNTM outside HVI")

# Enclose taps in their implant
psdm.enclosing(ptap, implant_enclosure, euclidian).output("psd.5a", "PSDM enclosure of a p tap under the rule")
nsdm.enclosing(ntap, implant_enclosure, euclidian).output("nsd.5a", "NSDM enclosure of an n tap under the rule")
tap.not(nsdm).not(psdm).output("implant", "tap under no implant")
diff.not(nsdm).not(psdm).output("implant", "diffusion under no implant")
(nsdm & psdm).output("implant", "NSDM overlaps PSDM")
