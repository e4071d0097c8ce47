* Delay of the pre-delay chain, clkp to in1 and clkn to in3, in degrees of the input period
.control
if chain ne 0
  let delays = vector(4)
  let k = 0
  foreach side 1 3
    if $side eq 1
      set source = clkp
    else
      set source = clkn
    end
    set node = xdut.in$side
    foreach direction 1 -1
      if $direction gt 0
        set sense = rising
      else
        set sense = falling
      end

      * crossing times at VDD/2, interpolated as meas does, and zero between edges
      let net = 0
      * A let that fails keeps the vector it would have replaced, so the level is
      * cleared first and a net missing from the run is caught by its length.
      foreach name $source $node
        let level = 0
        let level = v($name)
        let last = length(level) - 1
        if last lt 1
          echo "Error: phase bench: $name is not in the run"
          quit 1
        end
        let high = level gt vth
        let edges = ((high[1,last] - high[0,last - 1])*$direction) gt 0
        let start = level[0,last - 1]
        let slope = (level[1,last] - start)*edges + 1 - edges
        let step = time[1,last] - time[0,last - 1]
        let crossings = (time[0,last - 1] + (vth - start)/slope*step)*edges
        if net eq 0
          let source_times = crossings
        else
          let node_times = crossings
        end
        let net = net + 1
      end

      * Each edge of the node in the window counts from the latest source edge before
      * it, so that a delay over half a period is not taken from the next source edge.
      let inside = (node_times ge tw0)*(node_times lt tw1)
      let pending = inside
      let count = 0
      let total = 0
      while vecmax(pending) gt 0
        let edge_time = vecmin(node_times*pending + tstop*(1 - pending))
        let latest = vecmax(source_times*(source_times lt edge_time))
        if latest le 0
          echo "Error: phase bench: $source has no $sense crossing at VDD/2 before the one of $node at $&edge_time s"
          quit 1
        end
        let total = total + edge_time - latest
        let count = count + 1
        let pending = inside*(node_times gt edge_time)
      end
      if count lt 1
        echo "Error: phase bench: $node has no $sense crossing at VDD/2 in the window"
        quit 1
      end
      let delays[k] = total/count/period*360
      let k = k + 1
    end
  end

  let chain_rise_in1_deg = delays[0]
  let chain_fall_in1_deg = delays[1]
  let chain_rise_in3_deg = delays[2]
  let chain_fall_in3_deg = delays[3]
  let chain_min_deg = vecmin(delays)
  let chain_max_deg = vecmax(delays)
  print chain_rise_in1_deg
  print chain_fall_in1_deg
  print chain_rise_in3_deg
  print chain_fall_in3_deg
  print chain_min_deg
  print chain_max_deg
end
.endc
