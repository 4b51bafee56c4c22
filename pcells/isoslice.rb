require 'json'

module Isoslice

  # TECHNOLOGY
  # Rule values come from the kit's DRC table and layer numbers from the kit's layer
  # properties, both read at load time. Frame numbers come from the resolved frame file
  # that isoslice/frame.py writes after reading the pad LEF.
  class Tech

    attr_reader :rules, :layers, :frame, :design

    def self.get
      @tech ||= Tech.new
    end

    def self.reset
      @tech = nil
    end

    def initialize
      pdk = ENV['PDK_ROOT'] or raise 'PDK_ROOT is not set'
      top = File.expand_path('..', File.dirname(__FILE__))
      frame_file = ENV['ISOSLICE_FRAME'] || File.join(top, 'build', 'frame.json')
      File.exist?(frame_file) or raise "#{frame_file} is missing; run make frame first"
      @frame = JSON.parse(File.read(frame_file))
      @frame['width'] or raise "#{frame_file} has no width; it is not a resolved frame"
      @choices = JSON.parse(File.read(File.join(top, 'tech', 'layout.json')))
      kit = File.join(pdk, @frame['kit'])
      @rules = JSON.parse(File.read(File.join(kit, @frame.fetch('rule_table'))))['drc_rules']
      @layers = {}
      File.read(File.join(kit, @frame.fetch('layer_table'))).scan(%r{<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>}m) do |name, layer, datatype|
        @layers[name] = [layer.to_i, datatype.to_i]
      end
      @layers.size > 50 or raise 'the kit layer properties could not be read'
      @design = drawing_values
    end

    # DRAWING VALUES
    # Most come from kit rules. The few that are choices sit in tech/layout.json, each with
    # its reason, and one without a reason is refused.
    def drawing_values
      values = {}
      @choices.each do |name, entry|
        entry.is_a?(Hash) && entry['value'].is_a?(Numeric) && entry['reason'].to_s.strip.size > 10 or
          raise "tech/layout.json: #{name} needs a numeric value and a reason"
        values[name] = entry['value'].to_f
      end
      %w[ring_clearance nbulay_past_hole].each { |name| values.key?(name) or raise "tech/layout.json has no #{name}" }

      # landing pads meet the larger of the Metal1 and Metal2 minimum areas
      values['via_pad'] = up(Math.sqrt([rule('M1_d'), rule('Mn_d')].max))
      values['m1_side'] = rule('M1_c')
      values['tap_width'] = rule('Cnt_a') + 2 * rule('Cnt_c')
      values['m2_width'] = rule('Mn_a')
      values['signal_width'] = rule('Mn_a')
      values['strap'] = rule('M1_a')

      # A gate pad must keep M1.b from the end of a contact strip, which lies at most
      # Cnt.c - M1.c1 short of the Activ edge.
      values['gate_contact_gap'] = up(rule('M1_b') + (values['via_pad'] - rule('Cnt_a')) / 2 - (rule('Cnt_c') - rule('M1_c1')))
      values
    end

    def rule(name)
      @rules.fetch(name) { raise "no kit rule #{name}" }.to_f
    end

    def layer(name)
      @layers.fetch(name) { raise "no kit layer #{name}" }
    end

    def grid
      @frame['grid'].to_f
    end

    def snap(value)
      (value / grid).round * grid
    end

    # A drawn size off the grid is refused, because snapping each edge would change it
    def on_grid(name, value)
      steps = value / grid
      (steps - steps.round).abs < 1e-6 or raise "#{name} = #{value.round(6)} um is off the #{grid} um grid"
      snap(value)
    end

    # Snap outwards so a derived spacing never falls short of its rule
    def up(value)
      (value / grid - 1e-6).ceil * grid
    end

  end

  # CANVAS
  # Shapes are drawn in microns in a local frame and placed through a transformation, so a
  # device can be drawn once and rotated into the slice.
  class Canvas

    attr_reader :cell, :layout, :trans

    def initialize(layout, cell, trans = RBA::DCplxTrans.new)
      @layout, @cell, @trans = layout, cell, trans
    end

    def tech
      Tech.get
    end

    def place(trans)
      Canvas.new(@layout, @cell, @trans * trans)
    end

    def index(name)
      number, datatype = tech.layer(name)
      @layout.layer(RBA::LayerInfo.new(number, datatype))
    end

    def box(name, x1, y1, x2, y2)
      t = tech
      shape = RBA::DBox.new(t.snap([x1, x2].min), t.snap([y1, y2].min), t.snap([x1, x2].max), t.snap([y1, y2].max))
      placed = shape.transformed(@trans)
      @cell.shapes(index(name)).insert(placed)
      placed
    end

    def region(name, region_in_dbu)
      @cell.shapes(index(name)).insert(region_in_dbu.transformed(@trans.to_itrans(@layout.dbu)))
    end

    def text(name, string, x, y)
      point = @trans * RBA::DPoint.new(x, y)
      @cell.shapes(index(name)).insert(RBA::DText.new(string, RBA::DTrans.new(point.x, point.y)))
    end

    def to_dbu(shape)
      t = tech
      RBA::DBox.new(t.snap(shape.left), t.snap(shape.bottom), t.snap(shape.right), t.snap(shape.top)).to_itype(@layout.dbu)
    end

  end

  # A canvas for one net's wiring, which keeps the Metal2 it draws so that DlsStage.apart can
  # hold the nets apart
  class NetCanvas < Canvas

    attr_reader :metal2

    def initialize(layout, cell)
      super
      @metal2 = []
    end

    def box(name, x1, y1, x2, y2)
      placed = super
      @metal2 << placed if name == 'Metal2.drawing'
      placed
    end

  end

  # CONTACTS AND VIAS
  module Draw

    module_function

    # A row of contacts centred on the line from (x1, y) to (x2, y), or a column when vertical
    def contact_line(canvas, layer, from, to, fixed, vertical, size, space, margin)
      t = canvas.tech
      span = to - from - 2 * margin
      count = [((span + space) / (size + space) + 1e-6).floor, 1].max
      used = count * size + (count - 1) * space
      start = t.snap(from + (to - from - used) / 2)
      count.times do |k|
        low = start + k * (size + space)
        if vertical
          canvas.box(layer, fixed - size / 2, low, fixed + size / 2, low + size)
        else
          canvas.box(layer, low, fixed - size / 2, low + size, fixed + size / 2)
        end
      end
      count
    end

    # Via1 (and Via2 when top is Metal3) on a square landing pad at (x, y)
    def via(canvas, x, y, top = 'Metal2')
      t = canvas.tech
      pad = t.design['via_pad'] / 2.0
      cut = t.rule('V1_a') / 2.0
      canvas.box('Metal1.drawing', x - pad, y - pad, x + pad, y + pad)
      canvas.box('Via1.drawing', x - cut, y - cut, x + cut, y + cut)
      canvas.box('Metal2.drawing', x - pad, y - pad, x + pad, y + pad)
      return if top == 'Metal2'

      canvas.box('Via2.drawing', x - cut, y - cut, x + cut, y + cut) # Via1 and Vian cuts are the same size
      canvas.box('Metal3.drawing', x - pad, y - pad, x + pad, y + pad)
    end

    # Via2 only, between a Metal2 wire and a Metal3 wire
    def via2(canvas, x, y)
      t = canvas.tech
      pad = t.design['via_pad'] / 2.0
      cut = t.rule('Vn_a') / 2.0
      canvas.box('Metal2.drawing', x - pad, y - pad, x + pad, y + pad)
      canvas.box('Via2.drawing', x - cut, y - cut, x + cut, y + cut)
      canvas.box('Metal3.drawing', x - pad, y - pad, x + pad, y + pad)
    end

    def wire(canvas, layer, x1, y1, x2, y2, width)
      half = width / 2.0
      if (y1 - y2).abs < 1e-9
        canvas.box(layer, [x1, x2].min - half, y1 - half, [x1, x2].max + half, y1 + half)
      elsif (x1 - x2).abs < 1e-9
        canvas.box(layer, x1 - half, [y1, y2].min - half, x1 + half, [y1, y2].max + half)
      else
        raise 'wires run along x or y only'
      end
    end

  end

  # MOS FINGER STACK
  # Drawn with the gates vertical: the width runs along y from 0, the fingers along x from 0.
  # Source and drain columns alternate from the left (column 0 is a source). The gate
  # contacts sit on the side named by gate_side and are joined by a Metal1 bar.
  module Mos

    module_function

    def geometry(tech, type, volt, w, l, nf)
      nf >= 1 or raise 'nf must be at least 1'
      tech.on_grid('W', w)
      tech.on_grid('L', l)
      finger = tech.on_grid('finger width', w.to_f / nf)
      min_l = tech.rule(volt == 'hv' ? (type == 'n' ? 'Gat_a3' : 'Gat_a4') : 'Gat_a')
      cont = tech.rule('Cnt_a')
      enclosure = tech.rule('Cnt_c')
      l >= min_l - 1e-9 or raise "L = #{l} is under the kit minimum #{min_l} for #{volt} #{type}MOS"
      finger >= cont + 2 * enclosure - 1e-9 or raise "finger width #{finger} leaves no room for a contact"
      gap = tech.rule('Cnt_f')
      outer = enclosure + cont + gap
      inner = gap + cont + gap
      length = 2 * outer + nf * l + (nf - 1) * inner
      gates = (0...nf).map { |i| tech.snap(outer + i * (l + inner)) }
      columns = (0..nf).map { |i| i.zero? ? enclosure + cont / 2 : gates[i - 1] + l + gap + cont / 2 }
      { finger: finger, length: tech.snap(length), gates: gates, columns: columns.map { |x| tech.snap(x) } }
    end

    # Returns the placed Metal1 of each column, the gate bar and the outline of every layer drawn
    def draw(canvas, type, volt, w, l, nf, gate_side = 'top', well = false)
      t = canvas.tech
      g = geometry(t, type, volt, w, l, nf)
      finger, length = g[:finger], g[:length]
      cont, space, enclosure = t.rule('Cnt_a'), t.rule('Cnt_b'), t.rule('Cnt_c')
      endcap = t.rule('M1_c1')
      strip = cont + 2 * t.design['m1_side']
      top = gate_side == 'top'

      canvas.box('Activ.drawing', 0, 0, length, finger)

      # SOURCE AND DRAIN COLUMNS
      columns = g[:columns].map do |x|
        count = Draw.contact_line(canvas, 'Cont.drawing', 0, finger, x, true, cont, space, enclosure)
        used = count * cont + (count - 1) * space
        low = t.snap((finger - used) / 2) - endcap
        high = finger - low
        short = t.up(t.rule('M1_d') / strip) - (high - low)
        if short > 0
          top ? low -= short : high += short
        end
        canvas.box('Metal1.drawing', x - strip / 2, low, x + strip / 2, high)
      end

      # GATES
      head_gap = t.design['gate_contact_gap']
      poly_end = t.rule('Gat_c')
      cont_low = top ? finger + head_gap : -head_gap - cont
      pad = t.design['via_pad'] / 2.0
      centre = cont_low + cont / 2
      pads = g[:gates].map do |x|
        middle = x + l / 2
        far = top ? cont_low + cont + t.rule('Cnt_d') : cont_low - t.rule('Cnt_d')
        near = top ? -poly_end : finger + poly_end
        canvas.box('GatPoly.drawing', x, near, x + l, far)
        if l < cont + 2 * t.rule('Cnt_d')
          head = cont / 2 + t.rule('Cnt_d')
          canvas.box('GatPoly.drawing', middle - head, centre - head, middle + head, centre + head)
        end
        canvas.box('Cont.drawing', middle - cont / 2, cont_low, middle + cont / 2, cont_low + cont)
        canvas.box('Metal1.drawing', middle - pad, centre - pad, middle + pad, centre + pad)
      end
      first = g[:gates].first + l / 2
      last = g[:gates].last + l / 2
      bar = canvas.box('Metal1.drawing', first - pad, centre - pad, last + pad, centre + pad)

      # IMPLANTS AND WELLS
      hv = volt == 'hv'
      outline = [0, [-poly_end, centre - pad].min, length, [finger + poly_end, centre + pad].max]
      if type == 'p'
        grow = t.rule(hv ? 'pSD_i1' : 'pSD_i')
        canvas.box('pSD.drawing', -grow, -grow, length + grow, finger + grow)
      end
      if hv
        grow = t.rule('TGO_c')
        canvas.box('ThickGateOx.drawing', -grow, outline[1] - grow, length + grow, outline[3] + grow)
      end
      if well && type == 'p'
        grow = t.rule(hv ? 'NW_c1' : 'NW_c')
        canvas.box('NWell.drawing', -grow, -grow, length + grow, finger + grow)
      end

      { columns: columns, gates: pads, bar: bar, centre: centre,
        extent: RBA::DBox.new(*outline).transformed(canvas.trans), finger: finger, length: length }
    end

  end

  # TAPS AND GUARD RINGS
  module Tap

    module_function

    def width(tech)
      tech.design['tap_width']
    end

    # A straight tap from (x1, y1) to (x2, y2) of the tap width, contacts along its length
    def strip(canvas, type, x1, y1, x2, y2)
      t = canvas.tech
      vertical = (x2 - x1) < (y2 - y1)
      canvas.box('Activ.drawing', x1, y1, x2, y2)
      if type == 'p'
        grow = t.rule('pSD_c1')
        canvas.box('pSD.drawing', x1 - grow, y1 - grow, x2 + grow, y2 + grow)
      end
      cont, space, enclosure = t.rule('Cnt_a'), t.rule('Cnt_b'), t.rule('Cnt_c')
      if vertical
        Draw.contact_line(canvas, 'Cont.drawing', y1, y2, (x1 + x2) / 2, true, cont, space, enclosure)
      else
        Draw.contact_line(canvas, 'Cont.drawing', x1, x2, (y1 + y2) / 2, false, cont, space, enclosure)
      end
      metal = cont / 2 + t.design['m1_side'] + t.rule('M1_c1')
      if vertical
        canvas.box('Metal1.drawing', (x1 + x2) / 2 - metal, y1 + enclosure - t.rule('M1_c1'), (x1 + x2) / 2 + metal, y2 - enclosure + t.rule('M1_c1'))
      else
        canvas.box('Metal1.drawing', x1 + enclosure - t.rule('M1_c1'), (y1 + y2) / 2 - metal, x2 - enclosure + t.rule('M1_c1'), (y1 + y2) / 2 + metal)
      end
    end

    # A ring of taps around the clear box (x1, y1, x2, y2); returns the ring's Metal1 centre line box
    def ring(canvas, type, x1, y1, x2, y2)
      t = canvas.tech
      tw = width(t)
      cont, space, enclosure = t.rule('Cnt_a'), t.rule('Cnt_b'), t.rule('Cnt_c')
      outer = [x1 - tw, y1 - tw, x2 + tw, y2 + tw]
      ring = RBA::Region.new(canvas.to_dbu(RBA::DBox.new(*outer))) - RBA::Region.new(canvas.to_dbu(RBA::DBox.new(x1, y1, x2, y2)))
      canvas.region('Activ.drawing', ring)
      if type == 'p'
        grow = t.rule('pSD_c1')
        implant = RBA::Region.new(canvas.to_dbu(RBA::DBox.new(outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow))) -
                  RBA::Region.new(canvas.to_dbu(RBA::DBox.new(x1 + grow, y1 + grow, x2 - grow, y2 - grow)))
        canvas.region('pSD.drawing', implant)
      end

      # contacts: bottom and top rows run corner to corner, the sides stop a space short
      Draw.contact_line(canvas, 'Cont.drawing', outer[0], outer[2], y1 - tw / 2, false, cont, space, enclosure)
      Draw.contact_line(canvas, 'Cont.drawing', outer[0], outer[2], y2 + tw / 2, false, cont, space, enclosure)
      Draw.contact_line(canvas, 'Cont.drawing', y1, y2, x1 - tw / 2, true, cont, space, space)
      Draw.contact_line(canvas, 'Cont.drawing', y1, y2, x2 + tw / 2, true, cont, space, space)

      metal = cont / 2 + t.design['m1_side'] + t.rule('M1_c1')
      inset = tw / 2 - metal
      band = RBA::Region.new(canvas.to_dbu(RBA::DBox.new(outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset))) -
             RBA::Region.new(canvas.to_dbu(RBA::DBox.new(x1 - inset, y1 - inset, x2 + inset, y2 + inset)))
      canvas.region('Metal1.drawing', band)
      { outer: RBA::DBox.new(*outer).transformed(canvas.trans), centre: RBA::DBox.new(x1 - tw / 2, y1 - tw / 2, x2 + tw / 2, y2 + tw / 2).transformed(canvas.trans),
        metal: metal }
    end

  end

  # ISOLATED PWELL
  # A PWell island over nBuLay, ringed by NWell that carries an ntap ring. The island gets a
  # ptap ring of its own, so the header's body is tied wherever the island sits.
  module IsoWell

    module_function

    # clear box: the island's free area inside its own ptap ring
    def draw(canvas, x1, y1, x2, y2)
      t = canvas.tech
      tw = Tap.width(t)
      island = Tap.ring(canvas, 'p', x1, y1, x2, y2)
      hole = [x1 - tw - t.rule('NW_f1'), y1 - tw - t.rule('NW_f1'), x2 + tw + t.rule('NW_f1'), y2 + tw + t.rule('NW_f1')]
      inner = t.rule('NW_e1')
      ntap = hole.each_with_index.map { |v, i| i < 2 ? v - inner : v + inner }
      nring = Tap.ring(canvas, 'n', *ntap)
      outer = ntap.each_with_index.map { |v, i| i < 2 ? v - tw - inner : v + tw + inner }
      well = RBA::Region.new(canvas.to_dbu(RBA::DBox.new(*outer))) - RBA::Region.new(canvas.to_dbu(RBA::DBox.new(*hole)))
      canvas.region('NWell.drawing', well)
      reach = t.design['nbulay_past_hole']
      buried = [hole[0] - reach, hole[1] - reach, hole[2] + reach, hole[3] + reach]
      canvas.box('nBuLay.drawing', *buried)
      { island: island, ring: nring, hole: RBA::DBox.new(*hole).transformed(canvas.trans),
        well: RBA::DBox.new(*outer).transformed(canvas.trans), buried: RBA::DBox.new(*buried).transformed(canvas.trans) }
    end

  end

  # HEADER IN ITS ISOLATED PWELL
  # The header is turned by 90 degrees, so its width runs along x and its fingers are
  # stacked along y (source, drain, source from the bottom), with the gate contacts on the left.
  module IsoHeader

    module_function

    # island clear box to outer NWell
    def room(t)
      tw = Tap.width(t)
      tw + t.rule('NW_f1') + t.rule('NW_e1') + tw + t.rule('NW_e1')
    end

    # Outline of the turned header at the origin
    def body(t, params)
      header = Mos.geometry(t, 'n', 'hv', params[:w_mh], params[:l_mh], params[:nf_mh])
      pad = t.design['via_pad'] / 2.0
      centre = header[:finger] + t.design['gate_contact_gap'] + t.rule('Cnt_a') / 2
      local = RBA::DBox.new(0, -t.rule('Gat_c'), header[:length], centre + pad)
      local.transformed(RBA::DCplxTrans.new(1.0, 90, false, RBA::DVector.new))
    end

    # Outer NWell size along x and y
    def size(t, params)
      outline = body(t, params)
      around = 2 * t.design['ring_clearance'] + 2 * room(t)
      [outline.width + around, outline.height + around]
    end

    # (x, y) is the lower left corner of the outer NWell
    def draw(canvas, x, y, params)
      t = canvas.tech
      margin = t.design['ring_clearance']
      outline = body(t, params)
      clear = [x + room(t), y + room(t)]
      clear += [clear[0] + outline.width + 2 * margin, clear[1] + outline.height + 2 * margin]
      iso = IsoWell.draw(canvas, *clear)
      turned = canvas.place(RBA::DCplxTrans.new(1.0, 90, false,
                                                RBA::DVector.new(clear[0] + margin - outline.left, clear[1] + margin - outline.bottom)))
      mh = Mos.draw(turned, 'n', 'hv', params[:w_mh], params[:l_mh], params[:nf_mh], 'top')
      { columns: mh[:columns], bar: mh[:bar], island: iso[:island][:centre], ring: iso[:ring],
        hole: iso[:hole], well: iso[:well], buried: iso[:buried] }
    end

  end

  # SLICE FRAME
  module Frame

    module_function

    def width(tech)
      tech.frame['width'].to_f
    end

    def height(tech)
      tech.frame['height'].to_f
    end

    # Boundary and rails; rails of the supplies listed carry pins and labels, the others are
    # plain feed-through metal
    def draw(canvas, supplies)
      t = canvas.tech
      w, h = width(t), height(t)
      canvas.box('prBoundary.drawing', 0, 0, w, h)
      rails = t.frame['rails']
      metal = rails['layer']
      %w[VSS VDDL VDDH].each do |name|
        low, high = rails[name]
        canvas.box("#{metal}.drawing", 0, low, w, high)
        next unless supplies.include?(name)

        canvas.box("#{metal}.pin", 0, low, w, high)
        canvas.text("#{metal}.text", name, w / 2, (low + high) / 2)
      end
    end

    # Centre x of slot k; an index outside the frame's list is refused, never wrapped
    def slot(tech, k)
      slots = tech.frame['pins']['slots']
      k.is_a?(Integer) && k >= 0 && k < slots.size or
        raise "slot #{k.inspect} is not in the frame's slots 0 to #{slots.size - 1}"
      slots[k].to_f
    end

    # The feed-through channel [low, high] from the resolved frame
    def channel(tech)
      band = tech.frame['channel'] or raise 'the frame has no feed-through channel; rebuild build/frame.json'
      band.size == 2 && band[0] < band[1] or raise "garbled channel #{band.inspect} in the frame"
      band.map(&:to_f)
    end

    # A signal pin in slot k on the core edge; returns its centre x and the inner end of the pin
    def pin(canvas, name, k, edge = 'core')
      t = canvas.tech
      edge == 'core' or raise "pin #{name}: signal pins sit on the core edge only, not #{edge.inspect}"
      pins = t.frame['pins']
      x = slot(t, k)
      half = pins['width'] / 2.0
      depth = pins['depth'].to_f
      h = height(t)
      metal = pins['layer']
      canvas.box("#{metal}.drawing", x - half, h - depth, x + half, h)
      canvas.box("#{metal}.pin", x - half, h - depth, x + half, h)
      canvas.text("#{metal}.text", name, x, h - depth / 2)
      [x, h - depth]
    end

    # Fail the build when a layer crosses into its keep-out band
    def check(cell, layout)
      t = Tech.get
      w, h = width(t), height(t)
      keep = t.frame['keep_out']
      problems = []
      bands = keep['front_end_layers'].map { |name| ["#{name}.drawing", keep['front_end_sides'], keep['front_end_pad_core']] }
      bands << ['nBuLay.drawing', keep['nbulay_sides'], keep['nbulay_pad_core']]
      keep['metal_layers'].each { |name| bands << ["#{name}.drawing", keep['metal_edges'], keep['metal_edges'], "#{name}.pin"] }
      bands.each do |name, side, edge, pin|
        number, datatype = t.layer(name)
        index = layout.find_layer(number, datatype)
        next if index.nil?

        shapes = RBA::Region.new(cell.begin_shapes_rec(index))
        if pin
          pin_number, pin_datatype = t.layer(pin)
          pin_index = layout.find_layer(pin_number, pin_datatype)
          shapes -= RBA::Region.new(cell.begin_shapes_rec(pin_index)) unless pin_index.nil?
        end
        allowed = RBA::Region.new(RBA::DBox.new(side, edge, w - side, h - edge).to_itype(layout.dbu))
        outside = shapes - allowed
        problems << "#{name} inside the keep-out band at #{outside.bbox.to_dtype(layout.dbu)}" unless outside.is_empty?
      end
      raise "frame keep-out: #{problems.join('; ')}" unless problems.empty?
    end

  end

  # DLS STAGE
  # The stage sits beside its pin slots. MP is at the top of a column next to the channel,
  # and MH lies in the isolated PWell to its right with its width along the slice. MN lies
  # under MP with its gates vertical, so a long L runs left under the channel, and its drain
  # sits right below MP's drain. A and Y come straight down from the core edge on Metal2.
  # VA is the one net that must cross the Y trunk, so it runs on Metal3 between the VDDL
  # and VDDH rails.
  module DlsStage

    module_function

    # Outline of a MOS drawn by Mos.draw at the origin, in its own frame: Activ, poly, gate
    # pads, contact strips and, for a pMOS, its pSD
    def body(t, type, w, l, gate_side)
      g = Mos.geometry(t, type, 'hv', w, l, 1)
      pad = t.design['via_pad'] / 2.0
      gap = t.design['gate_contact_gap']
      cont = t.rule('Cnt_a')
      centre = gate_side == 'top' ? g[:finger] + gap + cont / 2 : -gap - cont / 2
      poly_end = t.rule('Gat_c')
      box = RBA::DBox.new(0, [-poly_end, centre - pad].min, g[:length], [g[:finger] + poly_end, centre + pad].max)
      if type == 'p'
        grow = t.rule('pSD_i1')
        box += RBA::DBox.new(-grow, -grow, g[:length] + grow, g[:finger] + grow)
      end
      box
    end

    # Refuse any two nets whose Metal2 would cross, touch or come within Mn.b. The slots and the
    # device sizes both move the A and Y wiring, and a crossing would otherwise be drawn and
    # left to DRC and LVS to find. metal maps each net's label to its Metal2 region.
    def apart(layout, metal)
      space = (Tech.get.rule('Mn_b') / layout.dbu).round
      metal = metal.transform_values(&:merged)
      metal.keys.combination(2) do |first, second|
        crossing = metal[first] & metal[second]
        close = metal[first].separation_check(metal[second], space)
        next if crossing.is_empty? && close.is_empty?

        where = (crossing.is_empty? ? close.bbox : crossing.bbox).to_dtype(layout.dbu)
        how = crossing.is_empty? ? "come within Mn.b #{space * layout.dbu} um" : 'cross'
        raise "#{first} and #{second} would #{how} on Metal2 at #{where}"
      end
    end

    # Metal2 of a net canvas as a region, moved by the stage's placement
    def metal2(layout, net, trans = RBA::DCplxTrans.new)
      region = RBA::Region.new
      net.metal2.each { |box| region.insert(box.transformed(trans).to_itype(layout.dbu)) }
      region
    end

    # Height of the input's jog from its pin slot, just above the VDDH rail's vias
    def input_jog(t)
      t.snap(t.frame['rails']['VDDH'].sum / 2.0 + t.design['via_pad'] / 2.0 + t.rule('Mn_b') + t.design['m2_width'] / 2.0)
    end

    # One stage in its own cell, drawn as it sits right of the channel. The input line runs down
    # from params[:input_top] and the output trunk at params[:output_x] from params[:output_top].
    # Returns the input line's x, the stage's Metal2 by role (in, out, VDDH, VSS, VA) and its wells.
    def draw(layout, cell, params)
      t = Tech.get
      canvas = Canvas.new(layout, cell)
      nets = %w[in out VDDH VSS VA].to_h { |name| [name, NetCanvas.new(layout, cell)] }
      d = t.design
      tw = Tap.width(t)
      margin = d['ring_clearance']
      pad = d['via_pad']
      m2 = d['m2_width']
      name = params.fetch(:name)

      keep = t.frame['keep_out']
      band_low = keep['front_end_pad_core'].to_f
      band_high = Frame.height(t) - band_low
      rails = t.frame['rails']
      vss_y = rails['VSS'].sum / 2.0
      vddh_y = rails['VDDH'].sum / 2.0
      well_edge = t.rule('NW_e1')
      well_space = t.rule('NW_f1')
      psd = t.rule('pSD_c1')
      space2 = t.rule('Mn_b')

      # COLUMN OUTLINE
      # MP's well starts at the channel edge. Only MN reaches into the channel, where it
      # carries Metal1 and nothing above.
      channel_right = Frame.channel(t)[1]
      column_left = t.up(channel_right)
      ring_left = column_left + well_edge
      mp_body = body(t, 'p', params[:w_mp], params[:l_mp], 'top')
      mn_body = body(t, 'n', params[:w_mn], params[:l_mn], 'top')

      # PMOS IN ITS NWELL
      # At the top of the band, so VA leaves its source between the VDDL and VDDH rails.
      # Drain on the left towards the output's jog, source on the right towards the island.
      mp_x = t.snap(ring_left + tw + margin - mp_body.left)
      mp_y = t.snap(band_high - well_edge - tw - margin - mp_body.top)
      mp = Mos.draw(canvas.place(RBA::DCplxTrans.new(RBA::DVector.new(mp_x, mp_y))), 'p', 'hv',
                    params[:w_mp], params[:l_mp], 1, 'top')
      mp_drain, mp_source = mp[:columns]
      mp_outline = mp_body.moved(mp_x, mp_y)
      mp_ring = Tap.ring(canvas, 'n', mp_outline.left - margin, mp_outline.bottom - margin,
                         mp_outline.right + margin, mp_outline.top + margin)
      mp_well = mp_ring[:outer].enlarged(well_edge, well_edge)
      canvas.box('NWell.drawing', mp_well.left, mp_well.bottom, mp_well.right, mp_well.top)

      # PULL-DOWN IN ITS PTAP RING
      # Under MP with its drain column right below MP's drain, so one Metal2 riser joins the
      # two drains. The gate contact is on top and the source straps down to the ring.
      mn_columns = Mos.geometry(t, 'n', 'hv', params[:w_mn], params[:l_mn], 1)[:columns]
      mn_x = t.snap(mp_drain.center.x - mn_columns.last)
      mn_y = t.snap(mp_well.bottom - well_space - tw - margin - mn_body.top)
      mn = Mos.draw(canvas.place(RBA::DCplxTrans.new(RBA::DVector.new(mn_x, mn_y))), 'n', 'hv',
                    params[:w_mn], params[:l_mn], 1, 'top')
      mn_source, mn_drain = mn[:columns]
      mn_bar = mn[:bar]
      in_line = mp_ring[:centre].left
      mn_outline = mn_body.moved(mn_x, mn_y) + RBA::DBox.new(in_line - pad / 2.0, mn_bar.bottom, in_line + pad / 2.0, mn_bar.top)
      mn_ring = Tap.ring(canvas, 'p', mn_outline.left - margin, mn_outline.bottom - margin,
                         mn_outline.right + margin, mn_outline.top + margin)
      mn_centre = mn_ring[:centre]
      canvas.box('Metal1.drawing', mn_source.left, mn_centre.bottom, mn_source.right, mn_source.top)
      oxide_edge = [psd, t.rule('TGO_a')].max
      mn_ring[:outer].bottom >= band_low + oxide_edge - 1e-9 or
        raise "#{name}: the MN ring reaches y #{mn_ring[:outer].bottom.round(3)}, under the #{band_low} um band and its oxide edge"

      # HEADER IN THE ISOLATED PWELL
      # Its outer NWell reaches the top of the band, and its gate contacts face the output trunk.
      iso_left = [mp_well.right + t.rule('NW_b'), mn_ring[:outer].right + well_space].max
      iso_height = IsoHeader.size(t, params)[1]
      iso = IsoHeader.draw(canvas, iso_left, t.snap(band_high - iso_height), params)
      island = iso[:island]
      iso[:well].right <= Frame.width(t) - keep['front_end_sides'] + 1e-9 or
        raise "#{name}: the isolated well ends at x #{iso[:well].right.round(3)}, past the side keep-out"

      # sources to the island ring, drains up to VDDH through the ntap ring
      # A source between two drains (three or more fingers) runs right past the strip ends
      # to the ring's side, because a strap up or down would cross a drain.
      last = iso[:columns].size - 1
      iso[:columns].each_with_index do |strip, k|
        x = strip.left + d['strap'] / 2.0
        if k.even? && (k.zero? || k == last)
          up = strip.center.y > island.center.y
          canvas.box('Metal1.drawing', x - d['strap'] / 2.0, up ? strip.top : island.bottom,
                     x + d['strap'] / 2.0, up ? island.top : strip.bottom)
        elsif k.even?
          canvas.box('Metal1.drawing', strip.left, strip.bottom, island.right, strip.top)
        else
          riser = strip.right - pad / 2.0
          Draw.via(nets['VDDH'], riser, strip.center.y)
          Draw.wire(nets['VDDH'], 'Metal2.drawing', riser, strip.center.y, riser, vddh_y, m2)
          Draw.via(nets['VDDH'], riser, iso[:ring][:centre].top)
          Draw.via2(nets['VDDH'], riser, vddh_y)
        end
      end

      # NTAP AND PTAP RINGS TO THEIR RAILS
      drop = mp_ring[:centre].right
      Draw.via(nets['VDDH'], drop, mp_ring[:centre].top)
      Draw.wire(nets['VDDH'], 'Metal2.drawing', drop, mp_ring[:centre].top, drop, vddh_y, m2)
      Draw.via2(nets['VDDH'], drop, vddh_y)
      # The MN ring drops to VSS from its right side only, because its left side lies under
      # the channel.
      vss_x = mn_centre.right
      vss_x - pad / 2.0 >= channel_right - 1e-9 or
        raise "#{name}: the MN ring's VSS drop at x #{vss_x.round(3)} lies in the feed-through channel"
      Draw.via(nets['VSS'], vss_x, mn_centre.bottom)
      Draw.wire(nets['VSS'], 'Metal2.drawing', vss_x, mn_centre.bottom, vss_x, vss_y, m2)
      Draw.via2(nets['VSS'], vss_x, vss_y)

      # OUTPUT
      out = nets['out']
      out_x = params.fetch(:output_x)
      drain_x = mp_drain.center.x
      mn_pad = mn_drain.bottom + pad / 2.0
      Draw.via(out, drain_x, mn_pad)
      mp_pad = mp_drain.bottom + pad / 2.0
      Draw.via(out, drain_x, mp_pad)
      mp_jog = t.snap(mp_pad - pad / 2.0 - space2 - m2 / 2.0)
      gate = iso[:bar].center
      Draw.via(out, gate.x, gate.y)
      drain_x < out_x - pad / 2.0 - space2 - m2 / 2.0 or raise "#{name}: a drain at x #{drain_x.round(3)} runs into the output trunk at #{out_x}"
      Draw.wire(out, 'Metal2.drawing', out_x, params.fetch(:output_top), out_x, [mp_jog, gate.y].min, m2)
      Draw.wire(out, 'Metal2.drawing', drain_x, mn_pad, drain_x, mp_pad, m2)
      Draw.wire(out, 'Metal2.drawing', drain_x, mp_jog, out_x, mp_jog, m2)
      Draw.wire(out, 'Metal2.drawing', out_x, gate.y, gate.x, gate.y, m2)

      # INPUT
      # MN's gate bar runs on Metal1 along its gate to the input line, so the via lands outside
      # the channel whatever L(MN) is.
      input = nets['in']
      mp_gate = mp[:bar].center
      in_line - pad / 2.0 >= channel_right - 1e-9 or
        raise "#{name}: the input line at x #{in_line.round(3)} lies in the feed-through channel"
      in_line + pad / 2.0 + space2 <= drain_x - m2 / 2.0 + 1e-9 or
        raise "#{name}: the input line at x #{in_line.round(3)} runs into the drain riser at #{drain_x.round(3)}"
      canvas.box('Metal1.drawing', [mn_bar.left, in_line - pad / 2.0].min, mn_bar.bottom,
                 [mn_bar.right, in_line + pad / 2.0].max, mn_bar.top)
      Draw.via(input, mp_gate.x, mp_gate.y)
      Draw.via(input, in_line, mn_bar.center.y)
      Draw.wire(input, 'Metal2.drawing', in_line, params.fetch(:input_top), in_line, mn_bar.center.y, m2)
      Draw.wire(input, 'Metal2.drawing', in_line, mp_gate.y, mp_gate.x, mp_gate.y, m2)

      # VA
      # From MP's source up to Metal3 and across to the island ring's left side.
      va_y = mp_source.bottom + pad / 2.0
      low, high = rails['VDDL'][1] + space2 + pad / 2.0, rails['VDDH'][0] - space2 - pad / 2.0
      va_y.between?(low - 1e-9, high + 1e-9) or raise "#{name}: VA at y #{va_y.round(3)} leaves the Metal3 room between the rails"
      va_y.between?(island.bottom, island.top) or raise "#{name}: VA at y #{va_y.round(3)} misses the island ring"
      Draw.via(nets['VA'], mp_source.center.x, va_y, 'Metal3')
      Draw.via(nets['VA'], island.left, va_y, 'Metal3')
      Draw.wire(canvas, 'Metal3.drawing', mp_source.center.x, va_y, island.left, va_y, d['signal_width'])

      # THICK OXIDE OVER THE DEVICES
      oxide_left = [mp_well.left, mn_ring[:outer].left - t.rule('TGO_a')].min
      canvas.box('ThickGateOx.drawing', oxide_left, band_low, iso[:well].right, band_high)

      { input_x: in_line, metal2: nets.transform_values { |net| metal2(layout, net) } }
    end

    # The stage's own cell, placed by trans into the slice cell. Returns what draw returns, with
    # the input line and Metal2 moved into slice coordinates.
    def place(layout, cell, trans, params)
      stage = layout.create_cell("#{cell.name}_#{params.fetch(:name).tr(' ', '_')}")
      found = draw(layout, stage, params)
      cell.insert(RBA::DCellInstArray.new(stage.cell_index, trans))
      moved = trans.to_itrans(layout.dbu)
      oxide = stage.dbbox_per_layer(Canvas.new(layout, stage).index('ThickGateOx.drawing'))
      { input_x: (trans * RBA::DPoint.new(found[:input_x], 0)).x, oxide: oxide.transformed(trans),
        metal2: found[:metal2].transform_values { |region| region.transformed(moved) } }
    end

  end

  # DLS CELLS
  # Each cell is the frame, its pins and DLS stages placed from the stage block. A stage right of
  # the channel sits as drawn; a stage left of it is the same block mirrored about the slice's
  # centre line.
  module DlsCell

    module_function

    STAGE_SIZES = %i[w_mh l_mh nf_mh w_mp l_mp w_mn l_mn].freeze

    def mirrored(t)
      RBA::DCplxTrans.new(1.0, 180, true, RBA::DVector.new(Frame.width(t), 0))
    end

    # A Metal2 pin, with the net canvas that keeps its Metal2 for the spacing check
    def pin(layout, cell, name, slot)
      net = NetCanvas.new(layout, cell)
      x, inner = Frame.pin(net, name, slot, 'core')
      [net, x, inner]
    end

    def inverter(layout, cell, params)
      t = Tech.get
      m2 = t.design['m2_width']
      Frame.draw(Canvas.new(layout, cell), %w[VDDH VSS])
      params[:a_slot] != params[:y_slot] or raise "A and Y share slot #{params[:a_slot]}"
      a_net, a_x, a_end = pin(layout, cell, 'A', params[:a_slot])
      y_net, y_x, y_end = pin(layout, cell, 'Y', params[:y_slot])

      jog = DlsStage.input_jog(t)
      sizes = params.slice(*STAGE_SIZES)
      stage = DlsStage.place(layout, cell, RBA::DCplxTrans.new,
                             sizes.merge(name: 'stage', input_top: jog, output_x: y_x, output_top: y_end))
      Draw.wire(a_net, 'Metal2.drawing', a_x, a_end, a_x, jog, m2)
      Draw.wire(a_net, 'Metal2.drawing', a_x, jog, stage[:input_x], jog, m2)

      metal = stage[:metal2]
      DlsStage.apart(layout, "A in slot #{params[:a_slot]}" => metal['in'] + DlsStage.metal2(layout, a_net),
                             "Y in slot #{params[:y_slot]}" => metal['out'] + DlsStage.metal2(layout, y_net),
                             'VDDH' => metal['VDDH'], 'VSS' => metal['VSS'], 'VA' => metal['VA'])
      Frame.check(cell, layout)
    end

    # Stage 1 sits left of the channel and stage 2 right of it, beside the pins. A and Y1 cross
    # the channel on Metal1 under the VDDH rail, because the channel carries no slice Metal2.
    def buffer(layout, cell, params)
      t = Tech.get
      d = t.design
      m2 = d['m2_width']
      pad = d['via_pad']
      Frame.draw(Canvas.new(layout, cell), %w[VDDH VSS])
      params[:a_slot] != params[:y_slot] or raise "A and Y share slot #{params[:a_slot]}"
      a_net, a_x, a_end = pin(layout, cell, 'A', params[:a_slot])
      y_net, y_x, y_end = pin(layout, cell, 'Y', params[:y_slot])
      y1_net = NetCanvas.new(layout, cell)

      # CROSSING HEIGHTS
      # A crosses at the input jog. Y1 crosses as far below it as the stages' rings allow, with its
      # via pads on the top edge of the front-end band, because the two wires run side by side
      # across the channel and A's edges couple onto Y1.
      a_cross = DlsStage.input_jog(t)
      y1_cross = t.snap(Frame.height(t) - t.frame['keep_out']['front_end_pad_core'].to_f + pad / 2.0)
      a_cross - y1_cross >= pad / 2.0 + t.rule('M1_b') + d['signal_width'] / 2.0 - 1e-9 or
        raise "A and Y1 cross at y #{a_cross.round(3)} and #{y1_cross.round(3)}, closer than M1.b"

      first = { name: 'stage 1', input_top: a_cross, output_x: y_x, output_top: y1_cross }
      second = { name: 'stage 2', input_top: y1_cross, output_x: y_x, output_top: y_end }
      stage1 = DlsStage.place(layout, cell, mirrored(t), stage_sizes(params, 1).merge(first))
      stage2 = DlsStage.place(layout, cell, RBA::DCplxTrans.new, stage_sizes(params, 2).merge(second))
      y1_x = (mirrored(t) * RBA::DPoint.new(y_x, 0)).x
      gap = stage2[:oxide].left - stage1[:oxide].right
      gap >= t.rule('TGO_b') - 1e-9 or
        raise "the stages' MN rings would meet in the channel (thick oxide #{gap.round(3)} um apart, TGO.b #{t.rule('TGO_b')} um)"

      # A FROM ITS SLOT TO STAGE 1
      Draw.wire(a_net, 'Metal2.drawing', a_x, a_end, a_x, a_cross, m2)
      Draw.via(a_net, a_x, a_cross)
      Draw.via(a_net, stage1[:input_x], a_cross)
      Draw.wire(a_net, 'Metal1.drawing', stage1[:input_x], a_cross, a_x, a_cross, d['signal_width'])

      # Y1 FROM STAGE 1 TO STAGE 2
      Draw.via(y1_net, y1_x, y1_cross)
      Draw.via(y1_net, stage2[:input_x], y1_cross)
      Draw.wire(y1_net, 'Metal1.drawing', y1_x, y1_cross, stage2[:input_x], y1_cross, d['signal_width'])

      one, two = stage1[:metal2], stage2[:metal2]
      DlsStage.apart(layout, "A in slot #{params[:a_slot]}" => one['in'] + DlsStage.metal2(layout, a_net),
                             'Y1' => one['out'] + two['in'] + DlsStage.metal2(layout, y1_net),
                             "Y in slot #{params[:y_slot]}" => two['out'] + DlsStage.metal2(layout, y_net),
                             'VDDH' => one['VDDH'] + two['VDDH'], 'VSS' => one['VSS'] + two['VSS'],
                             'VA1' => one['VA'], 'VA2' => two['VA'])
      Frame.check(cell, layout)
    end

    # Sizes of stage k from parameters named w_mh1, l_mn2 and so on
    def stage_sizes(params, k)
      STAGE_SIZES.to_h { |size| [size, params.fetch(:"#{size}#{k}")] }
    end

  end

  # Every layer of a flattened cell merged into plain polygons, its texts kept
  def self.merge_layers(cell)
    cell.layout.layer_indexes.each do |index|
      shapes = cell.shapes(index)
      texts = shapes.each.select(&:is_text?).map(&:dtext)
      region = RBA::Region.new(shapes)
      shapes.clear
      shapes.insert(region.merged)
      texts.each { |text| shapes.insert(text) }
    end
  end

  # PCELL DECLARATIONS
  # KLayout reports a PCell's exception and goes on, so each one is kept here for the batch
  # build to fail on.
  def self.errors
    @errors ||= []
  end

  def self.guard
    yield
  rescue StandardError => error
    errors << "#{error.class}: #{error.message}"
    raise
  end

  class MosStack < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:type, TypeString, 'Type (n or p)', default: 'n', choices: [%w[nMOS n], %w[pMOS p]])
      param(:volt, TypeString, 'Oxide (hv or lv)', default: 'hv', choices: [%w[sg13_hv hv], %w[sg13_lv lv]])
      param(:w, TypeDouble, 'Total width (um)', default: 0.6)
      param(:l, TypeDouble, 'Length (um)', default: 0.45)
      param(:nf, TypeInt, 'Fingers', default: 1)
      param(:gate_side, TypeString, 'Gate contacts', default: 'top', choices: [%w[Top top], %w[Bottom bottom]])
      param(:well, TypeBoolean, 'Draw the NWell of a pMOS', default: true)
    end

    def display_text_impl
      "sg13_#{volt}_#{type}mos W=#{w} L=#{l} nf=#{nf}"
    end

    def produce_impl
      Isoslice.guard do
        Mos.draw(Canvas.new(layout, cell), type, volt, w, l, nf, gate_side, well)
      end
    end

  end

  class TapRing < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:type, TypeString, 'Tap (p for ptap1, n for ntap1)', default: 'p', choices: [%w[ptap1 p], %w[ntap1 n]])
      param(:width, TypeDouble, 'Clear width (um)', default: 4.0)
      param(:height, TypeDouble, 'Clear height (um)', default: 3.0)
      param(:ring, TypeBoolean, 'Ring (else a strip along the width)', default: true)
      param(:well, TypeBoolean, 'Draw the NWell around ntap1', default: true)
    end

    def display_text_impl
      "#{type}tap #{ring ? 'ring' : 'strip'} #{width} x #{height}"
    end

    def produce_impl
      Isoslice.guard do
        canvas = Canvas.new(layout, cell)
        t = Tech.get
        tw = Tap.width(t)
        outer = if ring
                  Tap.ring(canvas, type, 0, 0, width, height)[:outer]
                else
                  Tap.strip(canvas, type, 0, 0, width, tw)
                  RBA::DBox.new(0, 0, width, tw)
                end
        return unless well && type == 'n'

        grow = t.rule('NW_e1')
        canvas.box('NWell.drawing', outer.left - grow, outer.bottom - grow, outer.right + grow, outer.top + grow)
      end
    end

  end

  class IsolatedPWell < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:width, TypeDouble, 'Island clear width (um)', default: 8.0)
      param(:height, TypeDouble, 'Island clear height (um)', default: 2.5)
    end

    def display_text_impl
      "isolated PWell #{width} x #{height}"
    end

    def produce_impl
      Isoslice.guard do
        IsoWell.draw(Canvas.new(layout, cell), 0, 0, width, height)
      end
    end

  end

  class IsolatedHeader < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:w_mh, TypeDouble, 'MH width (um)', default: 6.0)
      param(:l_mh, TypeDouble, 'MH length (um)', default: 0.45)
      param(:nf_mh, TypeInt, 'MH fingers', default: 2)
    end

    def display_text_impl
      "isolated header W=#{w_mh} L=#{l_mh} nf=#{nf_mh}"
    end

    def produce_impl
      Isoslice.guard do
        canvas = Canvas.new(layout, cell)
        well = IsoHeader.draw(canvas, 0, 0, w_mh: w_mh, l_mh: l_mh, nf_mh: nf_mh)[:well]

        # Cover the whole block with thick oxide, as the slice does. The header's own oxide
        # would end 0.26 um from the island's ptap ring, under the 0.27 um of TGO.b.
        canvas.box('ThickGateOx.drawing', well.left, well.bottom, well.right, well.top)
      end
    end

  end

  class SliceFrame < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:supplies, TypeString, 'Supplies with pins', default: 'VDDH VSS')
    end

    def display_text_impl
      "slice frame (#{supplies})"
    end

    def produce_impl
      Isoslice.guard do
        Frame.draw(Canvas.new(layout, cell), supplies.split)
      end
    end

  end

  class LsDlsInv < RBA::PCellDeclarationHelper

    def initialize
      super
      param(:w_mh, TypeDouble, 'MH width (um)', default: 6.0)
      param(:l_mh, TypeDouble, 'MH length (um)', default: 0.45)
      param(:nf_mh, TypeInt, 'MH fingers', default: 3)
      param(:w_mp, TypeDouble, 'MP width (um)', default: 0.30)
      param(:l_mp, TypeDouble, 'MP length (um)', default: 0.40)
      param(:w_mn, TypeDouble, 'MN width (um)', default: 0.30)
      param(:l_mn, TypeDouble, 'MN length (um)', default: 10.00)
      param(:a_slot, TypeInt, 'A slot on the core edge', default: 0)
      param(:y_slot, TypeInt, 'Y slot on the core edge', default: 1)
    end

    def display_text_impl
      "ls_dls_inv r=#{(w_mh / w_mn).round(2)} L(MN)=#{l_mn}"
    end

    def produce_impl
      Isoslice.guard do
        DlsCell.inverter(layout, cell, w_mh: w_mh, l_mh: l_mh, nf_mh: nf_mh, w_mp: w_mp, l_mp: l_mp,
                                       w_mn: w_mn, l_mn: l_mn, a_slot: a_slot, y_slot: y_slot)
      end
    end

  end

  class LsDlsBuf < RBA::PCellDeclarationHelper

    def initialize
      super
      [1, 2].each do |k|
        param(:"w_mh#{k}", TypeDouble, "MH#{k} width (um)", default: 6.0)
        param(:"l_mh#{k}", TypeDouble, "MH#{k} length (um)", default: 0.45)
        param(:"nf_mh#{k}", TypeInt, "MH#{k} fingers", default: 3)
        param(:"w_mp#{k}", TypeDouble, "MP#{k} width (um)", default: 0.30)
        param(:"l_mp#{k}", TypeDouble, "MP#{k} length (um)", default: 0.40)
        param(:"w_mn#{k}", TypeDouble, "MN#{k} width (um)", default: 0.30)
        param(:"l_mn#{k}", TypeDouble, "MN#{k} length (um)", default: 10.00)
      end
      param(:a_slot, TypeInt, 'A slot on the core edge', default: 0)
      param(:y_slot, TypeInt, 'Y slot on the core edge', default: 1)
    end

    def display_text_impl
      "ls_dls_buf L(MN1)=#{l_mn1} L(MN2)=#{l_mn2}"
    end

    def produce_impl
      Isoslice.guard do
        values = DlsCell::STAGE_SIZES.product([1, 2]).to_h { |size, k| [:"#{size}#{k}", send(:"#{size}#{k}")] }
        DlsCell.buffer(layout, cell, values.merge(a_slot: a_slot, y_slot: y_slot))
      end
    end

  end

  # LIBRARY
  class Library < RBA::Library

    def initialize
      self.description = 'Isoslice pad-ring slices for SG13G2'
      layout.dbu = 0.001
      layout.register_pcell('mos_stack', MosStack.new)
      layout.register_pcell('tap_ring', TapRing.new)
      layout.register_pcell('isolated_pwell', IsolatedPWell.new)
      layout.register_pcell('isolated_header', IsolatedHeader.new)
      layout.register_pcell('slice_frame', SliceFrame.new)
      layout.register_pcell('ls_dls_inv', LsDlsInv.new)
      layout.register_pcell('ls_dls_buf', LsDlsBuf.new)
      register('Isoslice')
    end

  end

  Library.new

end
