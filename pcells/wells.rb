# klayout -zz -rd requests=FILE -rd out=FILE -rd report=FILE -r pcells/wells.rb
require 'json'
load File.join(File.dirname(__FILE__), 'isoslice.rb')

top = File.expand_path('..', File.dirname(__FILE__))
requests = JSON.parse(File.read($requests || raise('give -rd requests=FILE')))
out = $out or raise 'give -rd out=FILE'
report = $report or raise 'give -rd report=FILE'
slice = JSON.parse(File.read(File.join(top, 'tech', 'slices.json'))).fetch('ls_dls_inv_1')
requests.is_a?(Array) && !requests.empty? or raise "#{$requests}: no candidates to build"

layout = RBA::Layout.new
layout.dbu = 0.001
trials = RBA::Layout.new
trials.dbu = 0.001
library = RBA::Library.library_by_name('Isoslice') or raise 'the Isoslice library did not register'
header = library.layout.pcell_declaration('isolated_header') or raise 'no PCell isolated_header'
stage = library.layout.pcell_declaration(slice['pcell']) or raise "no PCell #{slice['pcell']}"
results = []

requests.each do |request|
  name = request.fetch('cell')
  values = { 'w_mh' => request.fetch('w_mh'), 'l_mh' => request.fetch('l_mh'), 'nf_mh' => request.fetch('nf_mh') }

  # BLOCK ALONE
  params = header.get_parameters.map { |p| values.fetch(p.name) }
  variant = layout.add_pcell_variant(library, header.id, params)
  raise "#{name}: #{Isoslice.errors.join('; ')}" unless Isoslice.errors.empty?
  raise "#{name}: the PCell drew nothing" if layout.cell(variant).bbox.empty?

  cell = layout.create_cell(name)
  cell.insert(RBA::CellInstArray.new(variant, RBA::Trans.new))

  # SLICE WITH THIS HEADER
  # A slice that cannot hold the block raises a plain RuntimeError with the reason. Any
  # other exception is a fault in the PCell, so it stops the run instead of counting as a misfit.
  stage_params = stage.get_parameters.map { |p| slice['params'].merge(values).fetch(p.name, p.default) }
  trials.add_pcell_variant(library, stage.id, stage_params)
  refusals = Isoslice.errors.dup
  Isoslice.errors.clear
  faults = refusals.reject { |error| error.start_with?('RuntimeError: ') }
  raise "#{name}: the slice PCell failed: #{faults.join('; ')}" unless faults.empty?

  results << { 'cell' => name, 'fits_slice' => refusals.empty?, 'slice_error' => refusals.join('; ') }
end

# FLATTEN AND MERGE
cells = results.map { |result| layout.cell(result['cell']) }
cells.each { |cell| cell.flatten(true) }
layout.cleanup
cells.each { |cell| Isoslice.merge_layers(cell) }

layout.write(out)
File.write(report, JSON.pretty_generate(results))
puts "wrote #{out} with #{cells.size} cells"
