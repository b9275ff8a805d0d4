* nothing but comments

