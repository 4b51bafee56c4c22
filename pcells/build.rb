# klayout -zz -rd cell=NAME -rd out=FILE -r pcells/build.rb
require 'json'
load File.join(File.dirname(__FILE__), 'isoslice.rb')

top = File.expand_path('..', File.dirname(__FILE__))
slices = JSON.parse(File.read(File.join(top, 'tech', 'slices.json')))
name = $cell or raise 'give -rd cell=NAME'
out = $out or raise 'give -rd out=FILE'
slice = slices.fetch(name) { raise "#{name} is not in tech/slices.json" }

layout = RBA::Layout.new
layout.dbu = 0.001
library = RBA::Library.library_by_name('Isoslice') or raise 'the Isoslice library did not register'
declaration = library.layout.pcell_declaration(slice['pcell']) or raise "no PCell #{slice['pcell']}"
unknown = slice['params'].keys - declaration.get_parameters.map(&:name)
raise "#{name}: unknown parameters #{unknown.join(', ')}" unless unknown.empty?

params = declaration.get_parameters.map { |p| slice['params'].fetch(p.name, p.default) }
variant = layout.add_pcell_variant(library, declaration.id, params)
raise "#{name}: #{Isoslice.errors.join('; ')}" unless Isoslice.errors.empty?

cell = layout.create_cell(name)
cell.insert(RBA::CellInstArray.new(variant, RBA::Trans.new))
cell.flatten(true)
layout.cleanup
raise "#{name}: the PCell drew nothing" if cell.bbox.empty?

Isoslice.merge_layers(cell)

layout.write(out)
puts "wrote #{out}"
