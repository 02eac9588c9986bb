// Words and numbers of the model's plain-text inputs

`timescale 1ps / 1fs

package fp_model_text;

  // Icarus reads "\r" in a string literal as a plain r, so the white space is given by code
  function automatic bit is_space(byte character);
    return character == 8'h20 || character == 8'h09 || character == 8'h0a || character == 8'h0d;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic int word_count(string line);
    int count = 0;
    bit in_word = 1'b0;
    for (int i = 0; i < line.len(); i++) begin
      if (is_space(line[i])) in_word = 1'b0;
      else if (!in_word) begin
        in_word = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  // Word number index (from 0), or an empty string past the last
  function automatic string word(string line, int index);
    int count = 0;
    int start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_space(line[i])) begin
        if (start >= 0) begin
          if (count == index) return line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
    return "";
  endfunction

  // A decimal number with optional sign, fraction and exponent (1, -0.5, .25, 3e-12)
  function automatic bit is_number(string text);
    int i = 0;
    int mantissa_digits = 0;
    int exponent_digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      mantissa_digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_count(string text);
    if (text.len() == 0 || text.len() > 6) return 1'b0;
    for (int i = 0; i < text.len(); i++) if (!is_digit(text[i])) return 1'b0;
    return 1'b1;
  endfunction

  // Overflow to inf passes is_number, so every value is checked for being finite too
  function automatic bit is_finite(real value);
    return value - value == 0.0;
  endfunction

endpackage
