make_tracks Metal2 -x_offset 0.0 -x_pitch 0.42 -x_pitch 0.42 -y_pitch 0.42
