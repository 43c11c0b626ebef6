// Stimulus schedule shared by the sign source and the lane controls

package detector_schedule;

  typedef enum int {TONE, COHERENT, RASTER, EQUAL, FASTER, DRIFT, RANDOM, QUIET} mode_t;

  // gear of an entry: acquisition, tracking, or toggled at random
  localparam int GEAR_FREE = 2;

  typedef struct {
    mode_t  mode;
    int     units;
    int     direction;
    int     gear;
    int     spacing;
    longint position;
    longint length;
    longint occurrence;
  } entry_t;

  // Entries in order, their lengths in units of 1024 clocks times the source's stretch. The
  // direction is the sign of the increments of a constructed stream, so +1 steps the word down.
  localparam int ENTRIES = 15;

  function automatic entry_t table_entry(int index);
    entry_t entry;
    entry.direction = 0;
    entry.gear = GEAR_FREE;
    entry.spacing = 5;
    case (index)
      0:  begin entry.mode = COHERENT; entry.units = 2; end
      1:  begin entry.mode = EQUAL;    entry.units = 4; entry.direction = 1; entry.gear = 0; end
      2:  begin entry.mode = FASTER;   entry.units = 4; entry.direction = -1; entry.gear = 0; end
      3:  begin entry.mode = TONE;     entry.units = 4; end
      4:  begin entry.mode = RANDOM;   entry.units = 4; end
      5:  begin entry.mode = EQUAL;    entry.units = 8; entry.direction = -1; entry.gear = 1; end
      6:  begin entry.mode = FASTER;   entry.units = 4; entry.direction = 1; entry.gear = 0; end
      7:  begin entry.mode = DRIFT;    entry.units = 40; entry.direction = 1; entry.gear = 0; end
      8:  begin entry.mode = RASTER;   entry.units = 4; end
      9:  begin entry.mode = QUIET;    entry.units = 8; end
      10: begin entry.mode = TONE;     entry.units = 4; end
      11: begin entry.mode = DRIFT;    entry.units = 56; entry.direction = -1; entry.gear = 0; end
      12: begin entry.mode = COHERENT; entry.units = 2; end
      // equal intervals of 1200 clocks at a threshold of 32, longer than a 10-bit counter holds
      13: begin
        entry.mode = EQUAL; entry.units = 12; entry.direction = 1; entry.gear = 0; entry.spacing = 25;
      end
      default: begin entry.mode = RANDOM; entry.units = 4; end
    endcase
    return entry;
  endfunction

  function automatic entry_t first_entry(int stretch);
    entry_t entry = table_entry(0);
    entry.length = entry.units * 1024 * longint'(stretch);
    entry.position = 0;
    entry.occurrence = 0;
    return entry;
  endfunction

  // the entry one clock later
  function automatic entry_t next_entry(entry_t entry, int stretch);
    entry_t following;
    if (entry.position + 1 < entry.length) begin
      entry.position++;
      return entry;
    end
    following = table_entry(int'((entry.occurrence + 1) % longint'(ENTRIES)));
    following.length = following.units * 1024 * longint'(stretch);
    following.position = 0;
    following.occurrence = entry.occurrence + 1;
    return following;
  endfunction

  // clocks between restarts of the speeding-up stream
  function automatic longint ramp_length(int stretch);
    return 3072 * longint'(stretch);
  endfunction

  function automatic int unsigned xorshift(int unsigned state);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

endpackage
