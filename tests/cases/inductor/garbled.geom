# Spiral with an unclosed brace
family        spiral
outer         {200.0
width         10.0
