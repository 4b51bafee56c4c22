# klayout -zz -rd out=FILE [-rd manifest=FILE] -r tests/cases/pcell_gallery.rb
require 'json'
load File.expand_path('../../pcells/isoslice.rb', File.dirname(__FILE__))

out = $out or raise 'give -rd out=FILE'
manifest = $manifest || out.sub(/\.gds\z/, '') + '.json'

# KIT MINIMUMS
MIN_L = { %w[hv n] => 0.45, %w[hv p] => 0.40, %w[lv n] => 0.13, %w[lv p] => 0.13 }.freeze
MIN_FINGER = 0.30
WIDE_FINGER = 1.50
LONG_L = 1.00
GAP = 5.0 # between blocks, well past every well spacing

layout = RBA::Layout.new
layout.dbu = 0.001
library = RBA::Library.library_by_name('Isoslice') or raise 'the Isoslice library did not register'
tech = Isoslice::Tech.get
clearance = tech.design['ring_clearance']
gallery = layout.create_cell('pcell_gallery')
entries = []

variant = lambda do |pcell, values|
  declaration = library.layout.pcell_declaration(pcell) or raise "no PCell #{pcell}"
  unknown = values.keys - declaration.get_parameters.map(&:name)
  raise "#{pcell}: unknown parameters #{unknown.join(', ')}" unless unknown.empty?

  params = declaration.get_parameters.map { |p| values.fetch(p.name, p.default) }
  index = layout.add_pcell_variant(library, declaration.id, params)
  raise "#{pcell} #{values}: #{Isoslice.errors.join('; ')}" unless Isoslice.errors.empty?
  raise "#{pcell} #{values}: the PCell drew nothing" if layout.cell(index).bbox.empty?

  index
end

place = lambda do |index, x, y|
  gallery.insert(RBA::DCellInstArray.new(index, RBA::DTrans.new(x, y)))
end

# DEVICES IN THEIR TAP RINGS
# A pMOS is drawn without a well and the ntap ring's NWell covers it, as in the slice. The
# last row repeats two of them with the device's own well, to check that drawing too.
devices = []
%w[hv lv].each do |volt|
  %w[n p].each do |type|
    row = []
    [1, 3].each do |nf|
      %w[top bottom].each do |side|
        [[MIN_FINGER, MIN_L[[volt, type]]], [WIDE_FINGER, LONG_L]].each do |finger, length|
          row << { 'type' => type, 'volt' => volt, 'w' => (finger * nf).round(3), 'l' => length, 'nf' => nf,
                   'gate_side' => side, 'well' => false }
        end
      end
    end
    devices << row
  end
end
devices << %w[hv lv].map do |volt|
  { 'type' => 'p', 'volt' => volt, 'w' => 3 * MIN_FINGER, 'l' => MIN_L[[volt, 'p']], 'nf' => 3,
    'gate_side' => 'bottom', 'well' => true }
end

y = 0.0
devices.each do |row|
  x = 0.0
  tallest = 0.0
  row.each do |params|
    device = variant.call('mos_stack', params)
    body = layout.cell(device).dbbox
    tap = params['type'] == 'n' ? 'p' : 'n'
    ring = variant.call('tap_ring', 'type' => tap, 'width' => (body.width + 2 * clearance).round(3),
                                    'height' => (body.height + 2 * clearance).round(3), 'ring' => true, 'well' => true)
    outline = layout.cell(ring).dbbox
    ring_x, ring_y = x - outline.left, y - outline.bottom
    device_x = ring_x + clearance - body.left
    device_y = ring_y + clearance - body.bottom
    place.call(ring, ring_x, ring_y)
    place.call(device, device_x, device_y)
    placed = body.moved(device_x, device_y)
    name = "#{params['volt']}_#{params['type']}_nf#{params['nf']}_#{params['gate_side']}_w#{params['w']}_l#{params['l']}"
    name += '_well' if params['well']
    entries << { 'kind' => 'mos_stack', 'name' => name, 'params' => params,
                 'box' => [placed.left, placed.bottom, placed.right, placed.top].map { |v| v.round(3) } }
    x += outline.width + GAP
    tallest = [tallest, outline.height].max
  end
  y += tallest + GAP
end

# TAP STRIPS AND ISOLATED WELLS
# The headers are the narrowest, the slice's own and the widest of the DLS study.
x = 0.0
[['tap_ring', { 'type' => 'p', 'width' => 4.0, 'ring' => false }, 'ptap_strip'],
 ['tap_ring', { 'type' => 'n', 'width' => 4.0, 'ring' => false, 'well' => true }, 'ntap_strip'],
 ['isolated_pwell', { 'width' => 8.0, 'height' => 2.5 }, 'isolated_pwell'],
 ['isolated_header', { 'w_mh' => 0.3, 'l_mh' => 0.45, 'nf_mh' => 1 }, 'isolated_header_w0.3_nf1'],
 ['isolated_header', { 'w_mh' => 6.0, 'l_mh' => 0.45, 'nf_mh' => 2 }, 'isolated_header_w6_nf2'],
 ['isolated_header', { 'w_mh' => 60.0, 'l_mh' => 0.45, 'nf_mh' => 3 }, 'isolated_header_w60_nf3']].each do |pcell, params, name|
  index = variant.call(pcell, params)
  outline = layout.cell(index).dbbox
  place.call(index, x - outline.left, y - outline.bottom)
  placed = outline.moved(x - outline.left, y - outline.bottom)
  entries << { 'kind' => pcell, 'name' => name, 'params' => params,
               'box' => [placed.left, placed.bottom, placed.right, placed.top].map { |v| v.round(3) } }
  x += outline.width + GAP
end

# FLATTEN AND MERGE
gallery.flatten(true)
layout.cleanup
raise "gallery: #{Isoslice.errors.join('; ')}" unless Isoslice.errors.empty?

Isoslice.merge_layers(gallery)

layout.write(out)
File.write(manifest, JSON.pretty_generate('top' => gallery.name, 'entries' => entries))
puts "wrote #{out} with #{entries.size} entries"
