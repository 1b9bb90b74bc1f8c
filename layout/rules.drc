# LAYERS

# GDS layer/datatype of the drawing layers, as in the kit's sg13g2.lyp and rule_decks/layers_def.drc
LAYERS = {
  activ: [1, 0],
  psd: [14, 0],
  nwell: [31, 0],
  metal1: [8, 0],
  metal2: [10, 0],
  metal3: [30, 0],
  metal4: [50, 0],
  metal5: [67, 0],
  topmetal2: [134, 0]
}

# RULES

TIE_REACH = 20.0 # um
CIRCLE_POINTS = 256

# Rule name, layers, line width and parallel run that must both be exceeded, and minimum space (um).
WIDE_RULES = [
  ["M1.wide", [:metal1], 0.3, 1.0, 0.22],
  ["M2.wide", [:metal2], 0.39, 1.0, 0.24],
  ["M3.wide", [:metal3], 0.39, 1.0, 0.24],
  ["M4.wide", [:metal4], 0.39, 1.0, 0.24],
  ["M5.wide", [:metal5], 0.39, 1.0, 0.24],
  ["big.wide", [:metal1, :metal2, :metal3, :metal4, :metal5], 10.0, 10.0, 0.6],
  ["TM2.wide", [:topmetal2], 5.0, 50.0, 5.0]
]

LATCHUP_TEXT = "N+ Activ outside NWell farther than #{TIE_REACH} um from a pSD Activ substrate tie outside NWell"

threads(1)
flat

# CHECKS

def layer_of(name)
  polygons(*LAYERS[name])
end

def top_cell_of(layout, name)
  if name && !name.empty?
    cell = layout.cell(name)
    raise "no cell #{name}" unless cell
    return cell
  end
  tops = layout.top_cells
  raise "no cell in the layout" if tops.empty?
  raise "#{tops.size} top cells (#{tops.map(&:name).join(' ')}), name one with top=CELL" if tops.size > 1
  tops.first
end

# A polygon on the circle of the given radius with a vertex on each axis, so axis-aligned
# distances come out exact and diagonal ones are at most 1.5 nm short at 20 um.
def circle(radius)
  points = (0...CIRCLE_POINTS).map do |index|
    angle = 2 * Math::PI * index / CIRCLE_POINTS
    RBA::Point.new((radius * Math.cos(angle)).round, (radius * Math.sin(angle)).round)
  end
  RBA::Polygon.new(points)
end

def latchup_markers(layout)
  activ = layer_of(:activ)
  psd = layer_of(:psd)
  nwell = layer_of(:nwell)
  nplus = activ.not(psd).not(nwell).data
  ties = activ.and(psd).not(nwell).data

  # Minkowski sum with a circle rather than sized(), whose square corners would let
  # N+ up to 28 um away on the diagonal pass.
  reach = ties.minkowski_sum(circle((TIE_REACH / layout.dbu).round))
  (nplus - reach).merged
end

# Separation pairs between two facing wide lines come once from each side, and the pair
# is counted once.
def unique_pairs(pairs)
  seen = {}
  unique = RBA::EdgePairs.new
  pairs.each do |pair|
    key = pair.polygon(0).to_s
    next if seen[key]
    seen[key] = true
    unique.insert(pair)
  end
  unique
end

def wide_markers(layout, layers, width, run, space)
  pairs = RBA::EdgePairs.new
  layers.each do |name|
    metal = layer_of(name)
    half = width / 2
    wide = metal.sized(-half.um).sized(half.um)

    # Shielding is off because the edges of the wide part lie on the metal's own edges and
    # hide every pair between two wide lines. A line behind a neighbour that already
    # violates is then flagged as well.
    found = metal.separation(wide, space.um, projection, transparent, projection_limits((run + layout.dbu).um, nil))
    pairs += unique_pairs(found.data)
  end
  pairs
end

def check(path, report_path, top_name)
  raise "no input file given, set input=FILE" if path.nil? || path.empty?
  raise "no file #{path}" unless File.file?(path)
  layout = RBA::Layout.new
  layout.read(path)
  cell = top_cell_of(layout, top_name)
  raise "top cell #{cell.name} holds no shapes" if cell.bbox.empty?
  source(cell)

  results = [["LU.b", LATCHUP_TEXT, latchup_markers(layout)]]
  WIDE_RULES.each do |name, layers, width, run, space|
    text = "space below #{space} um beside a line wider than #{width} um over a parallel run above #{run} um"
    results << [name, text, wide_markers(layout, layers, width, run, space)]
  end

  if report_path && !report_path.empty?
    database = RBA::ReportDatabase.new("LUCEM rules")
    database.original_file = path
    database.top_cell_name = cell.name
    report_cell = database.create_cell(cell.name)
    results.each do |name, text, markers|
      category = database.create_category(name)
      category.description = text
      database.create_items(report_cell.rdb_id, category.rdb_id, RBA::CplxTrans.new(layout.dbu), markers)
    end
    database.save(report_path)
  end

  results.map { |name, _, markers| [name, markers.count] }
end

def print_counts(counts)
  counts.each { |name, count| puts "rule #{name} violations #{count}" }
  total = counts.sum { |_, count| count }
  puts "rules: total #{total}"
  total
end

# RUN

status = 0
if $batch
  # One case a line: GDS file, report file and an optional top cell, separated by white space.
  # Relative paths are taken from the folder of the list.
  begin
    lines = File.readlines($batch).map(&:split).reject { |fields| fields.empty? || fields[0].start_with?("#") }
    raise "no case in #{$batch}" if lines.empty?
  rescue StandardError => error
    $stderr.puts "rules: #{error.message}"
    lines = nil
    status = 2
  end
  (lines || []).each do |input, report_path, top_name|
    puts "input #{input}"
    begin
      folder = File.dirname($batch)
      report_path = File.expand_path(report_path, folder) if report_path
      total = print_counts(check(File.expand_path(input, folder), report_path, top_name))
      status = 1 if total > 0 && status == 0
    rescue StandardError => error
      puts "error #{error.message.lines.first.to_s.strip}"
      status = 2
    end
  end
else
  begin
    total = print_counts(check($input, $report, $top))
    status = 1 if total > 0
  rescue StandardError => error
    $stderr.puts "rules: #{error.message}"
    status = 2
  end
end

$stdout.flush
exit status
