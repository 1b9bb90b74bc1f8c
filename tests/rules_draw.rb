# LAYER NUMBERS FROM THE KIT

# Take the numbers from the kit's layer properties rather than from rules.drc, so a wrong
# number in the deck shows up as a failing case.
properties = File.join(ENV.fetch("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
layer_numbers = {}
File.read(properties).scan(%r{<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>}) do |name, layer, datatype|
  layer_numbers[name] = [layer.to_i, datatype.to_i]
end
raise "no drawing layers in #{properties}" if layer_numbers.empty?

# DRAW EVERY CASE

raise "set cases=FOLDER and out=FOLDER" unless $cases && $out

Dir.glob(File.join($cases, "*.txt")).sort.each do |path|
  layout = RBA::Layout.new
  layout.dbu = 0.001
  cell = nil

  File.readlines(path).each_with_index do |line, index|
    fields = line.split
    next if fields.empty? || fields[0].start_with?("#")
    where = "#{path}:#{index + 1}"
    keyword = fields.shift
    case keyword
    when "cell"
      cell = layout.cell(fields[0]) || layout.create_cell(fields[0])
    when "box"
      name = fields.shift
      raise "#{where}: no layer #{name} in the kit" unless layer_numbers[name]
      raise "#{where}: a box takes four coordinates" unless fields.size == 4
      cell ||= layout.create_cell("TOP")
      x1, y1, x2, y2 = fields.map { |field| Float(field) }
      cell.shapes(layout.layer(*layer_numbers[name])).insert(RBA::DBox.new(x1, y1, x2, y2))
    when "place"
      child = layout.cell(fields[0])
      raise "#{where}: no cell #{fields[0]} drawn yet" unless child
      cell ||= layout.create_cell("TOP")
      offset = RBA::DTrans.new(Float(fields[1]), Float(fields[2]))
      cell.insert(RBA::DCellInstArray.new(child.cell_index, offset))
    else
      raise "#{where}: unknown keyword #{keyword}"
    end
  end

  layout.write(File.join($out, File.basename(path, ".txt") + ".gds"))
end
