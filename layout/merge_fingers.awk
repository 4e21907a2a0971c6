# merge_fingers.awk: the drawn cell's extraction with its parallel transistor fingers as one
# instance each, `m` times, as the schematic draws them (`make extract`; signoff/nossclk.toml and
# signoff/sspd_cp.toml simulate its output through the cell's `extracted` key).
#
# Input: the flat netlist that `signoff extract` writes from the GDS (Magic's extraction with its
# capacitances; build/extracted/sspd_cp.spice). Magic writes every finger and every multiplier of
# a transistor as an instance of its own, so the cell's 57 MOS instances of the schematic become
# about 220, and each is evaluated at every Newton iteration: the whole-loop deck ran 1.26 times as
# long, the sspd bench twice (docs/notes/layout-extracted-loop-cost.md).
#
# What is merged: MOS instances (`X... d g s b sg13_{lv,hv}_{nmos,pmos} key=value ...`) of the
# same model, w, l and every other parameter except the junction ones (ad, as, pd, ps), with the
# same gate, the same bulk, and the same two channel nets in either order (a MOS is symmetric in
# drain and source; Magic alternates them from finger to finger). N such instances become one
# instance with m=N, at the place of the first, whose junction parameters are the mean over the N
# of the area and the perimeter that each finger puts on each channel net (so the junction area
# and perimeter on every net are the sums of the fingers', as before). Where both channel nets are
# one net, ad and as are averaged as written. A finger with as = 0 is merged only with others
# that have as = 0, and written with ad = as = pd = ps = 0: the kit's subcircuits compute both of
# its junctions from w and ng whenever as is 0, and ignore what else is given.
# Why this is the same circuit: the kit's MOS subcircuits pass m to the device as its multiplier
# (mult), and their mismatch scales the threshold and mobility terms with 1/sqrt(m l w): N
# fingers with independent draws and one instance of m = N have the same statistics, except the
# kit's small absolute width term (dw_mm, 4 nm), which one instance draws once for all N.
# Everything else (capacitors, resistors, bipolars, the capacitances and every other line) is
# copied unchanged, in order. An instance that this script cannot read (a MOS line with fewer
# than five nets and a model, or a parameter without '=', or an m of its own) stops it with exit
# status 2, and no output is written by the Makefile (it writes a temporary file and renames it).
# At the end it prints on stderr how many MOS instances it read and how many it wrote.
function die(msg) { print "merge_fingers: " FILENAME ":" FNR ": " msg > "/dev/stderr"; bad = 1; exit 2 }
function isjunction(k) { return k == "ad" || k == "as" || k == "pd" || k == "ps" }
# a SPICE number with an optional scale suffix (as Magic writes them: 0.51p, 3.68u)
function val(s,   m, x, u) {
  if (!match(s, /^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?/)) die("cannot read the number '" s "'")
  x = substr(s, 1, RLENGTH) + 0; u = tolower(substr(s, RLENGTH + 1))
  if (u == "") return x
  if (u == "f") return x * 1e-15
  if (u == "p") return x * 1e-12
  if (u == "n") return x * 1e-9
  if (u == "u") return x * 1e-6
  if (u == "m") return x * 1e-3
  die("cannot read the scale of '" s "'")
}
BEGIN { nline = 0; nin = 0; nout = 0 }
{
  line[++nline] = $0
  kind[nline] = "copy"
  if ($1 !~ /^[Xx]/ || $6 !~ /^sg13_(lv|hv)_(nmos|pmos)$/) next
  if (NF < 6) die("a MOS instance with fewer than four nets and a model")
  nin++
  d = $2; g = $3; s = $4; b = $5; model = $6
  rest = ""; delete p
  for (i = 7; i <= NF; i++) {
    eq = index($i, "=")
    if (eq < 2) die("a parameter without '=': " $i)
    k = tolower(substr($i, 1, eq - 1)); v = substr($i, eq + 1)
    if (k == "m") die("an instance with an m of its own")
    if (isjunction(k)) p[k] = val(v)
    else rest = rest " " k "=" v
  }
  for (k in p) ;
  if (!("ad" in p) || !("as" in p) || !("pd" in p) || !("ps" in p)) die("a MOS instance without ad, as, pd and ps")
  # the group: model, the other parameters, gate, bulk and the channel nets in order of name
  lo = (d < s) ? d : s; hi = (d < s) ? s : d
  # as = 0: the kit's MOS subcircuits then compute both junctions from w and ng and ignore the
  # given ad, pd and ps (Magic writes as = 0 on a finger whose source diffusion it gave to a
  # neighbour), so such fingers are a group of their own, written with as = 0 again
  z = (p["as"] == 0) ? 1 : 0
  key = model SUBSEP rest SUBSEP g SUBSEP b SUBSEP lo SUBSEP hi SUBSEP z
  if (!(key in first)) {
    first[key] = nline; kind[nline] = "mos"; gkey[nline] = key
    nf[key] = 0; alo[key] = 0; ahi[key] = 0; plo[key] = 0; phi[key] = 0
    gname[key] = $1; gmodel[key] = model; grest[key] = rest; gg[key] = g; gb[key] = b; glo[key] = lo; ghi[key] = hi; gz[key] = z
  } else {
    kind[nline] = "drop"
  }
  nf[key]++
  if (lo == hi) { alo[key] += p["ad"]; ahi[key] += p["as"]; plo[key] += p["pd"]; phi[key] += p["ps"] }
  else if (d == lo) { alo[key] += p["ad"]; ahi[key] += p["as"]; plo[key] += p["pd"]; phi[key] += p["ps"] }
  else { alo[key] += p["as"]; ahi[key] += p["ad"]; plo[key] += p["ps"]; phi[key] += p["pd"] }
}
END {
  if (bad) exit 2
  for (i = 1; i <= nline; i++) {
    if (kind[i] == "copy") { print line[i]; continue }
    if (kind[i] == "drop") continue
    key = gkey[i]; n = nf[key]
    if (gz[key]) { ahi[key] = 0; phi[key] = 0; alo[key] = 0; plo[key] = 0 }
    printf "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g%s m=%d\n", gname[key], glo[key], gg[key], ghi[key], gb[key], \
      gmodel[key], alo[key] / n, plo[key] / n, ahi[key] / n, phi[key] / n, grest[key], n
    nout++
  }
  printf "merge_fingers: %d MOS instances read, %d written\n", nin, nout > "/dev/stderr"
}
